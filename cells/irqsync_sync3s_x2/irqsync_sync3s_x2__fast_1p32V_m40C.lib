library (irqsync_sync3s_x2__fast_1p32V_m40C) {
  comment : "irqsync-macro: characterised with ngspice on Magic RC extractions by python -m irqsync.char, then python -m irqsync.views.liberty";
  /* Input capacitance: the charge a driver delivers to the pin over its ramp and 0.3 ns after
     it, divided by VDD, at each table slew (index_1 of the delay tables), in every state of
     the other inputs and the stored values; capacitance is the worst (largest) of all, rise_ and
     fall_capacitance the worst of each edge. On the kit's sg13g2_dfrbp_1 the same method reads
     what README.md (Input capacitance) shows beside the kit Liberty's figures.
     Leakage: supply power 1 ms after the state is set (settled), one leakage_power per
     combination of input levels and output value, the mean over the hidden stage values that
     share it; cell_leakage_power is the mean over those states.
     Internal power: supply energy of the event from the start of its input ramp, less the
     load's C VDD^2 on a rising output, at each table slew and load. The output arcs hold the
     whole energy of a clock edge that switches them; the CLK pin's own rise_power holds only
     edges that switch no output (its when), its fall_power every falling edge.
     Async arcs (clear / preset): the worse of CLK high and CLK low. */
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_m40C;
  default_max_transition : 0.4;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.005, 0.02");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.005, 0.02");
  }
  power_lut_template (passive_power_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.4");
  }
  lu_table_template (constraint_1x1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05");
    index_2 ("0.05");
  }
  cell (irqsync_sync3s_x2) {
    /* setup/hold/recovery/removal measured on irqsync_sync3s_x1: same stage 1 */
    area : 112.493;
    cell_leakage_power : 1710.29;
    leakage_power () {
      value : 1956.84;
      when : "!CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 1821.18;
      when : "!CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 1873.51;
      when : "!CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 1844.49;
      when : "!CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 1741.78;
      when : "!CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 1761.16;
      when : "!CLK&D&Q&SET_B";
    }
    leakage_power () {
      value : 1585.19;
      when : "CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 1759.78;
      when : "CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 1496.93;
      when : "CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 1545.23;
      when : "CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 1680.39;
      when : "CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 1456.98;
      when : "CLK&D&Q&SET_B";
    }
    ff (IQ1, IQN1) {
      next_state : "D";
      clocked_on : "CLK";
      preset : "!SET_B";
    }
    ff (IQ2, IQN2) {
      next_state : "IQ1";
      clocked_on : "CLK";
      preset : "!SET_B";
    }
    ff (IQ3, IQN3) {
      next_state : "IQ2";
      clocked_on : "CLK";
      preset : "!SET_B";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0030863;
      rise_capacitance : 0.00308348;
      fall_capacitance : 0.0030863;
      internal_power () {
        when : "!SET_B|(!((IQ2)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0258995, 0.025942, 0.0268768");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0323583, 0.0322611, 0.0330137");
        }
      }
      internal_power () {
        when : "!(!SET_B|(!((IQ2)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0323583, 0.0322611, 0.0330137");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0520709;
      rise_capacitance : 0.0520709;
      fall_capacitance : 0.0426895;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.015625" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.009375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.025" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.0046875" \
          );
        }
      }
    }
    pin (SET_B) {
      direction : "input";
      nextstate_type : "preset";
      capacitance : 0.00237277;
      rise_capacitance : 0.00237238;
      fall_capacitance : 0.00237277;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.256641" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.255371" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ3";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.166067, 0.178067, 0.207967", \
            "0.201433, 0.213333, 0.243233", \
            "0.300233, 0.312233, 0.341933" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0254, 0.034, 0.0605", \
            "0.0256, 0.0342, 0.0609", \
            "0.0255, 0.034, 0.0606" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.142667, 0.154767, 0.184767", \
            "0.177733, 0.189833, 0.219833", \
            "0.275633, 0.287833, 0.317933" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0257, 0.0343, 0.059", \
            "0.0258, 0.0343, 0.0587", \
            "0.0264, 0.0352, 0.059" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.31016, 0.322, 0.35014", \
            "0.34375, 0.35557, 0.38385", \
            "0.4378, 0.44957, 0.47774" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02925, 0.03655, 0.05988", \
            "0.02991, 0.0363, 0.05957", \
            "0.03004, 0.03638, 0.05963" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0435208, 0.0432411, 0.0434177", \
            "0.0436829, 0.0433079, 0.043539", \
            "0.0448312, 0.0444873, 0.0444594" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0418202, 0.0416152, 0.0418089", \
            "0.0417925, 0.0416189, 0.0418536", \
            "0.043039, 0.0427155, 0.0427902" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.305082, 0.304528, 0.304177", \
            "0.305251, 0.304553, 0.304323", \
            "0.309945, 0.309176, 0.308975" \
          );
        }
      }
    }
  }
}
