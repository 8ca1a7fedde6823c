library (irqsync_sync3s_x1__typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
  cell (irqsync_sync3s_x1) {
    area : 112.493;
    cell_leakage_power : 916.693;
    leakage_power () {
      value : 992.162;
      when : "!CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 918.948;
      when : "!CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 962.75;
      when : "!CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 967.286;
      when : "!CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 831.745;
      when : "!CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 937.87;
      when : "!CLK&D&Q&SET_B";
    }
    leakage_power () {
      value : 957.362;
      when : "CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 876.516;
      when : "CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 916.332;
      when : "CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 945.537;
      when : "CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 789.298;
      when : "CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 904.511;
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
      capacitance : 0.00290728;
      rise_capacitance : 0.00290728;
      fall_capacitance : 0.00290474;
      internal_power () {
        when : "!SET_B|(!((IQ2)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0210598, 0.0210075, 0.0210131");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0255328, 0.0254915, 0.0254759");
        }
      }
      internal_power () {
        when : "!(!SET_B|(!((IQ2)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0255328, 0.0254915, 0.0254759");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429594;
      rise_capacitance : 0.0429594;
      fall_capacitance : 0.03465;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.025" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.0125" \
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
            "0.0390625" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.00625" \
          );
        }
      }
    }
    pin (SET_B) {
      direction : "input";
      nextstate_type : "preset";
      capacitance : 0.00229953;
      rise_capacitance : 0.00229898;
      fall_capacitance : 0.00229953;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.382617" \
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
            "-0.379883" \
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
            "0.237367, 0.263767, 0.333867", \
            "0.274933, 0.301333, 0.371333", \
            "0.401233, 0.427633, 0.497633" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.034, 0.0565, 0.1376", \
            "0.034, 0.0564, 0.1377", \
            "0.0339, 0.0563, 0.1378" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.191567, 0.217867, 0.282967", \
            "0.228933, 0.255133, 0.320233", \
            "0.353633, 0.380133, 0.445133" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0324, 0.0535, 0.1173", \
            "0.0325, 0.0534, 0.1172", \
            "0.0323, 0.0536, 0.1173" \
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
            "0.44451, 0.4708, 0.53832", \
            "0.48041, 0.50667, 0.5742", \
            "0.60099, 0.6273, 0.69483" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03925, 0.05795, 0.13558", \
            "0.03948, 0.05803, 0.13553", \
            "0.04019, 0.05786, 0.1356" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0318211, 0.031868, 0.0319837", \
            "0.0317856, 0.031832, 0.0319465", \
            "0.0319279, 0.0319762, 0.0320876" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0305801, 0.030709, 0.0308903", \
            "0.0305087, 0.0306389, 0.0308197", \
            "0.0304481, 0.0305593, 0.0307313" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.235104, 0.235045, 0.235056", \
            "0.234988, 0.234928, 0.234938", \
            "0.235668, 0.235614, 0.235628" \
          );
        }
      }
    }
  }
}
