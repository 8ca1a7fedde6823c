library (irqsync_togglesync__fast_1p32V_m40C) {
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
  cell (irqsync_togglesync) {
    area : 123.379;
    cell_leakage_power : 1868.44;
    leakage_power () {
      value : 1947.61;
      when : "!CLK&!P&!RESET_B&!T";
    }
    leakage_power () {
      value : 1947.1;
      when : "!CLK&!P&!RESET_B&T";
    }
    leakage_power () {
      value : 2072.01;
      when : "!CLK&!P&RESET_B&!T";
    }
    leakage_power () {
      value : 1967.2;
      when : "!CLK&!P&RESET_B&T";
    }
    leakage_power () {
      value : 2058.03;
      when : "!CLK&P&RESET_B&!T";
    }
    leakage_power () {
      value : 1953.23;
      when : "!CLK&P&RESET_B&T";
    }
    leakage_power () {
      value : 1886.23;
      when : "CLK&!P&!RESET_B&!T";
    }
    leakage_power () {
      value : 1885.7;
      when : "CLK&!P&!RESET_B&T";
    }
    leakage_power () {
      value : 1687.69;
      when : "CLK&!P&RESET_B&!T";
    }
    leakage_power () {
      value : 1647.73;
      when : "CLK&!P&RESET_B&T";
    }
    leakage_power () {
      value : 1704.33;
      when : "CLK&P&RESET_B&!T";
    }
    leakage_power () {
      value : 1664.37;
      when : "CLK&P&RESET_B&T";
    }
    ff (IQ1, IQN1) {
      next_state : "T";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    ff (IQ2, IQN2) {
      next_state : "IQ1";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    ff (IQ3, IQN3) {
      next_state : "IQ2";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00308767;
      rise_capacitance : 0.00308767;
      fall_capacitance : 0.00308673;
      internal_power () {
        when : "!RESET_B|(!(((IQ1^IQ2))^((IQ2^IQ3))))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0258018, 0.0258433, 0.0267775");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0324606, 0.0323645, 0.0331168");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!(((IQ1^IQ2))^((IQ2^IQ3)))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0324606, 0.0323645, 0.0331168");
        }
      }
    }
    pin (T) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0520495;
      rise_capacitance : 0.0520495;
      fall_capacitance : 0.0426848;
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
            "0.0078125" \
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
            "-0.003125" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00237538;
      rise_capacitance : 0.00237243;
      fall_capacitance : 0.00237538;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.269824" \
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
            "-0.266992" \
          );
        }
      }
    }
    pin (P) {
      direction : "output";
      function : "(IQ2^IQ3)";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.280333, 0.296133, 0.339333", \
            "0.315367, 0.331367, 0.374667", \
            "0.414167, 0.430167, 0.473467" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0234, 0.0369, 0.0883", \
            "0.0236, 0.037, 0.0885", \
            "0.0238, 0.0368, 0.0886" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.248267, 0.263667, 0.304367", \
            "0.283533, 0.298933, 0.339633", \
            "0.381033, 0.396333, 0.437033" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0216, 0.0345, 0.0782", \
            "0.0224, 0.0346, 0.0782", \
            "0.0221, 0.0345, 0.0779" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.442, 0.4578, 0.49857", \
            "0.47558, 0.49158, 0.53233", \
            "0.57244, 0.58841, 0.62912" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02396, 0.03606, 0.0784", \
            "0.02388, 0.03586, 0.0784", \
            "0.02402, 0.03587, 0.07841" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0593286, 0.0592995, 0.0594809", \
            "0.059383, 0.0593658, 0.0595439", \
            "0.0606537, 0.0606446, 0.0608148" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0530962, 0.0531763, 0.053344", \
            "0.0532204, 0.0532991, 0.0534678", \
            "0.0543341, 0.0544282, 0.0545772" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.252521, 0.252591, 0.252772", \
            "0.252659, 0.252727, 0.252908", \
            "0.257799, 0.257858, 0.258036" \
          );
        }
      }
    }
  }
}
