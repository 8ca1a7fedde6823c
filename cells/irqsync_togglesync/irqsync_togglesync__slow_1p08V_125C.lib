library (irqsync_togglesync__slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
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
    cell_leakage_power : 5891.68;
    leakage_power () {
      value : 4847.11;
      when : "!CLK&!P&!RESET_B&!T";
    }
    leakage_power () {
      value : 5392.03;
      when : "!CLK&!P&!RESET_B&T";
    }
    leakage_power () {
      value : 5937.86;
      when : "!CLK&!P&RESET_B&!T";
    }
    leakage_power () {
      value : 6224.85;
      when : "!CLK&!P&RESET_B&T";
    }
    leakage_power () {
      value : 6022.24;
      when : "!CLK&P&RESET_B&!T";
    }
    leakage_power () {
      value : 6309.19;
      when : "!CLK&P&RESET_B&T";
    }
    leakage_power () {
      value : 4688.96;
      when : "CLK&!P&!RESET_B&!T";
    }
    leakage_power () {
      value : 5233.88;
      when : "CLK&!P&!RESET_B&T";
    }
    leakage_power () {
      value : 6225.4;
      when : "CLK&!P&RESET_B&!T";
    }
    leakage_power () {
      value : 6308.05;
      when : "CLK&!P&RESET_B&T";
    }
    leakage_power () {
      value : 6713.94;
      when : "CLK&P&RESET_B&!T";
    }
    leakage_power () {
      value : 6796.59;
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
      capacitance : 0.00279976;
      rise_capacitance : 0.00279976;
      fall_capacitance : 0.00275098;
      internal_power () {
        when : "!RESET_B|(!(((IQ1^IQ2))^((IQ2^IQ3))))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0167378, 0.0166822, 0.0165856");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0199351, 0.0199718, 0.0199012");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!(((IQ1^IQ2))^((IQ2^IQ3)))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0199351, 0.0199718, 0.0199012");
        }
      }
    }
    pin (T) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0327208;
      rise_capacitance : 0.0327208;
      fall_capacitance : 0.0283137;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.046875" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.0171875" \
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
            "0.06875" \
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
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00217588;
      rise_capacitance : 0.00217585;
      fall_capacitance : 0.00217588;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.631641" \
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
            "-0.630566" \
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
            "0.681533, 0.717933, 0.821533", \
            "0.719967, 0.756367, 0.860067", \
            "0.861267, 0.897667, 1.00137" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.049, 0.0815, 0.2099", \
            "0.049, 0.0814, 0.21", \
            "0.0488, 0.0815, 0.2099" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.598767, 0.635567, 0.735267", \
            "0.637233, 0.674133, 0.773733", \
            "0.778533, 0.815433, 0.915033" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0482, 0.0794, 0.1872", \
            "0.0482, 0.0794, 0.1872", \
            "0.0483, 0.0794, 0.1873" \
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
            "1.11222, 1.15019, 1.2499", \
            "1.14972, 1.18771, 1.28741", \
            "1.28691, 1.3249, 1.42462" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.05212, 0.08203, 0.18781", \
            "0.05212, 0.08197, 0.18778", \
            "0.05211, 0.08212, 0.18783" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0379888, 0.0380484, 0.0381615", \
            "0.0379334, 0.037993, 0.038105", \
            "0.0378693, 0.0379299, 0.0380284" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0337988, 0.0338855, 0.0340042", \
            "0.0337521, 0.0338388, 0.0339574", \
            "0.0336819, 0.0337678, 0.0338863" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.165813, 0.165887, 0.166021", \
            "0.16577, 0.165843, 0.165978", \
            "0.165723, 0.165796, 0.165932" \
          );
        }
      }
    }
  }
}
