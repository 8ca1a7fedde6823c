library (irqsync_reqack_ack__fast_1p32V_m40C) {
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
  cell (irqsync_reqack_ack) {
    area : 114.307;
    cell_leakage_power : 1758.64;
    leakage_power () {
      value : 1867.36;
      when : "!ACK&!CLK&!REQ&!RESET_B";
    }
    leakage_power () {
      value : 1999.7;
      when : "!ACK&!CLK&!REQ&RESET_B";
    }
    leakage_power () {
      value : 1866.85;
      when : "!ACK&!CLK&REQ&!RESET_B";
    }
    leakage_power () {
      value : 1894.96;
      when : "!ACK&!CLK&REQ&RESET_B";
    }
    leakage_power () {
      value : 1805.98;
      when : "!ACK&CLK&!REQ&!RESET_B";
    }
    leakage_power () {
      value : 1628.06;
      when : "!ACK&CLK&!REQ&RESET_B";
    }
    leakage_power () {
      value : 1805.46;
      when : "!ACK&CLK&REQ&!RESET_B";
    }
    leakage_power () {
      value : 1588.1;
      when : "!ACK&CLK&REQ&RESET_B";
    }
    leakage_power () {
      value : 1881.16;
      when : "ACK&!CLK&!REQ&RESET_B";
    }
    leakage_power () {
      value : 1776.42;
      when : "ACK&!CLK&REQ&RESET_B";
    }
    leakage_power () {
      value : 1514.78;
      when : "ACK&CLK&!REQ&RESET_B";
    }
    leakage_power () {
      value : 1474.82;
      when : "ACK&CLK&REQ&RESET_B";
    }
    ff (IQ1, IQN1) {
      next_state : "REQ";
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
      capacitance : 0.0030866;
      rise_capacitance : 0.0030866;
      fall_capacitance : 0.00308606;
      internal_power () {
        when : "!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3))))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0258059, 0.025847, 0.0267823");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0324434, 0.0323473, 0.0330997");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0324434, 0.0323473, 0.0330997");
        }
      }
    }
    pin (REQ) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0520084;
      rise_capacitance : 0.0520084;
      fall_capacitance : 0.0426439;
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
      capacitance : 0.00237292;
      rise_capacitance : 0.00237147;
      fall_capacitance : 0.00237292;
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
    pin (ACK) {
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
            "0.175467, 0.190267, 0.234567", \
            "0.210833, 0.225533, 0.269833", \
            "0.309433, 0.324233, 0.368333" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0378, 0.0516, 0.1048", \
            "0.0377, 0.0518, 0.1048", \
            "0.0375, 0.0511, 0.1047" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.144467, 0.158867, 0.200367", \
            "0.179433, 0.194033, 0.235433", \
            "0.276933, 0.291533, 0.333133" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0375, 0.0495, 0.0912", \
            "0.0374, 0.0493, 0.0915", \
            "0.0385, 0.0504, 0.0917" \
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
            "0.33126, 0.34699, 0.38966", \
            "0.3651, 0.38072, 0.42343", \
            "0.46181, 0.47733, 0.52007" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.04241, 0.05336, 0.09357", \
            "0.04277, 0.05358, 0.09352", \
            "0.04264, 0.05357, 0.09346" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0444579, 0.0444221, 0.0446697", \
            "0.0446205, 0.0446029, 0.0447607", \
            "0.0458407, 0.0458194, 0.0460192" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0422413, 0.0424775, 0.0426203", \
            "0.0423493, 0.0425172, 0.0425795", \
            "0.0432749, 0.0434774, 0.0435209" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.2735, 0.273647, 0.273797", \
            "0.273668, 0.2739, 0.27393", \
            "0.278985, 0.279189, 0.279129" \
          );
        }
      }
    }
    pin (VALID) {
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
            "0.230033, 0.244833, 0.295933", \
            "0.265267, 0.279967, 0.330967", \
            "0.363967, 0.378667, 0.429867" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0227, 0.039, 0.1092", \
            "0.0227, 0.0389, 0.1092", \
            "0.0223, 0.0387, 0.1092" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.210367, 0.226767, 0.282767", \
            "0.245533, 0.262033, 0.318033", \
            "0.343833, 0.360233, 0.416433" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03, 0.0483, 0.1228", \
            "0.0296, 0.0481, 0.1229", \
            "0.0287, 0.048, 0.1229" \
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
            "0.39515, 0.41207, 0.46802", \
            "0.42883, 0.44574, 0.50181", \
            "0.52563, 0.54269, 0.59864" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02254, 0.04013, 0.11433", \
            "0.02238, 0.03996, 0.11434", \
            "0.02218, 0.03984, 0.11435" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0526338, 0.0526816, 0.0529647", \
            "0.0526903, 0.0528417, 0.0530218", \
            "0.0539471, 0.0541215, 0.0543004" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0445627, 0.0446643, 0.0447979", \
            "0.0446597, 0.0447652, 0.0448983", \
            "0.0459002, 0.0460522, 0.0462102" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.244988, 0.245403, 0.245635", \
            "0.24509, 0.24555, 0.245711", \
            "0.250257, 0.250727, 0.251024" \
          );
        }
      }
    }
  }
}
