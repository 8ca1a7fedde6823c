library (irqsync_redge__slow_1p08V_125C) {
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
  cell (irqsync_redge) {
    area : 114.307;
    cell_leakage_power : 5567.23;
    leakage_power () {
      value : 4668.14;
      when : "!CLK&!D&!P&!RESET_B";
    }
    leakage_power () {
      value : 5561.84;
      when : "!CLK&!D&!P&RESET_B";
    }
    leakage_power () {
      value : 5558.3;
      when : "!CLK&!D&P&RESET_B";
    }
    leakage_power () {
      value : 5213.06;
      when : "!CLK&D&!P&!RESET_B";
    }
    leakage_power () {
      value : 5848.88;
      when : "!CLK&D&!P&RESET_B";
    }
    leakage_power () {
      value : 5845.35;
      when : "!CLK&D&P&RESET_B";
    }
    leakage_power () {
      value : 4509.99;
      when : "CLK&!D&!P&!RESET_B";
    }
    leakage_power () {
      value : 6005.88;
      when : "CLK&!D&!P&RESET_B";
    }
    leakage_power () {
      value : 6184.64;
      when : "CLK&!D&P&RESET_B";
    }
    leakage_power () {
      value : 5054.91;
      when : "CLK&D&!P&!RESET_B";
    }
    leakage_power () {
      value : 6088.54;
      when : "CLK&D&!P&RESET_B";
    }
    leakage_power () {
      value : 6267.3;
      when : "CLK&D&P&RESET_B";
    }
    ff (IQ1, IQN1) {
      next_state : "D";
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
      capacitance : 0.00279908;
      rise_capacitance : 0.00279908;
      fall_capacitance : 0.00275038;
      internal_power () {
        when : "!RESET_B|(!(((IQ1&!IQ2))^((IQ2&!IQ3))))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0167428, 0.0166873, 0.0165907");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0199258, 0.0199626, 0.0198917");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!(((IQ1&!IQ2))^((IQ2&!IQ3)))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0199258, 0.0199626, 0.0198917");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0326851;
      rise_capacitance : 0.0326851;
      fall_capacitance : 0.0282791;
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
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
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
      capacitance : 0.00217293;
      rise_capacitance : 0.00217289;
      fall_capacitance : 0.00217293;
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
      function : "(IQ2&!IQ3)";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.549133, 0.585333, 0.713433", \
            "0.587567, 0.623867, 0.751867", \
            "0.728867, 0.765067, 0.893167" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0454, 0.0893, 0.2628", \
            "0.0454, 0.0893, 0.2628", \
            "0.0454, 0.0893, 0.2628" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.492167, 0.533567, 0.678367", \
            "0.530633, 0.572033, 0.716833", \
            "0.671933, 0.713333, 0.858133" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0632, 0.1132, 0.3048", \
            "0.0632, 0.1131, 0.3048", \
            "0.0632, 0.1132, 0.3048" \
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
            "0.98852, 1.03131, 1.17625", \
            "1.02603, 1.06882, 1.21377", \
            "1.16326, 1.20605, 1.35098" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.04867, 0.0969, 0.28756", \
            "0.04872, 0.09693, 0.28757", \
            "0.04866, 0.0969, 0.28756" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0334828, 0.0335767, 0.0336457", \
            "0.0334275, 0.0335213, 0.0335871", \
            "0.0333637, 0.0334585, 0.0334973" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0282107, 0.0282745, 0.028343", \
            "0.0281627, 0.0282261, 0.0282933", \
            "0.028087, 0.0281503, 0.0282137" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.160942, 0.161144, 0.161351", \
            "0.160897, 0.1611, 0.161312", \
            "0.160837, 0.161049, 0.161329" \
          );
        }
      }
    }
  }
}
