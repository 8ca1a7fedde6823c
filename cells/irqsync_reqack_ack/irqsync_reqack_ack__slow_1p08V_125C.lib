library (irqsync_reqack_ack__slow_1p08V_125C) {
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
     edges that switch no output (its when), its fall_power the falling edges, each group the
     mean over the reachable states (stages, inputs) its when holds in.
     Async arcs (clear / preset): the worse of CLK high and CLK low.
     Data and async pins' internal power: the supply energy of the pin's edge, CLK static, per
     when (CLK and async levels for a data pin; for the async pin, where every stage already
     holds the reset value, so that no edge of it switches an output), mean over stored values.
     min_pulse_width: the narrowest full-swing pulse (so at least one ramp, slew / 0.6, wide)
     after which the cell still works: CLK high (rise_constraint) or low (fall_constraint), every
     such phase that wide, a new value reaching the output at its edge within 10 % of its
     settled clock-to-Q; the async pin's active pulse resets every stage (the output then
     follows the cycle model for N - 1 edges). minimum_period: the shortest 50 %-duty clock at
     which the output, D toggling every cycle, holds the cycle model's value 1.1 x the settled
     clock-to-Q after each edge. Both the worse of the capture values and of CLK high / low.
     max_transition (inputs): the slew at which the pin's figure reaches 2x its value at the
     fastest table slew (CLK: clock-to-Q at 5 fF, async pin: its assertion delay at 5 fF, data
     pin: its capacitance), linear between table slews; the top slew where it never does.
     max_capacitance (outputs): the load at which the output's 20-80 % transition (worst input
     slew, every arc) reaches default_max_transition, linear between table loads. */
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
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.005, 0.02, 0.1");
  }
  power_lut_template (power_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.005, 0.02, 0.1");
  }
  power_lut_template (passive_power_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.4");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.3");
    index_2 ("0.05, 0.3");
  }
  lu_table_template (mpw_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.05, 0.3");
  }
  cell (irqsync_reqack_ack) {
    area : 114.307;
    cell_leakage_power : 5766.82;
    leakage_power () {
      value : 4874.61;
      when : "!ACK&!CLK&!REQ&!RESET_B&!VALID";
    }
    leakage_power () {
      value : 5666.41;
      when : "!ACK&!CLK&!REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 5758.93;
      when : "!ACK&!CLK&!REQ&RESET_B&VALID";
    }
    leakage_power () {
      value : 5417.19;
      when : "!ACK&!CLK&REQ&!RESET_B&!VALID";
    }
    leakage_power () {
      value : 5945.3;
      when : "!ACK&!CLK&REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 6037.78;
      when : "!ACK&!CLK&REQ&RESET_B&VALID";
    }
    leakage_power () {
      value : 4715.7;
      when : "!ACK&CLK&!REQ&!RESET_B&!VALID";
    }
    leakage_power () {
      value : 5882.75;
      when : "!ACK&CLK&!REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 6379.45;
      when : "!ACK&CLK&!REQ&RESET_B&VALID";
    }
    leakage_power () {
      value : 5258.28;
      when : "!ACK&CLK&REQ&!RESET_B&!VALID";
    }
    leakage_power () {
      value : 5963.07;
      when : "!ACK&CLK&REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 6459.77;
      when : "!ACK&CLK&REQ&RESET_B&VALID";
    }
    leakage_power () {
      value : 5607.56;
      when : "ACK&!CLK&!REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 5894.58;
      when : "ACK&!CLK&REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 6162.54;
      when : "ACK&CLK&!REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 6245.2;
      when : "ACK&CLK&REQ&RESET_B&!VALID";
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
      capacitance : 0.00279909;
      rise_capacitance : 0.00279909;
      fall_capacitance : 0.00276632;
      max_transition : 0.4;
      minimum_period () {
        constraint : 1.14193;
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.241048, 0.5");
        }
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.568929, 0.632812");
        }
      }
      internal_power () {
        when : "!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3))))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0205162, 0.0204368, 0.020351");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0268377, 0.0269092, 0.0268574");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0655419, 0.0655993, 0.0655294");
        }
      }
    }
    pin (REQ) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0326841;
      rise_capacitance : 0.0326841;
      fall_capacitance : 0.0282829;
      max_transition : 0.34463;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.05, -0.164063", \
            "0.0921875, -0.0203125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0140625, -0.0859375", \
            "0.146875, 0.053125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0703125, 0.185938", \
            "-0.0703125, 0.0421875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.003125, 0.101562", \
            "-0.134375, -0.0390625" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.000404793, 0.000536358, 0.00304423");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0167129, 0.0203665, 0.0353803");
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00101641, -0.0011426, -0.00101339");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00385693, 0.0039192, 0.00406771");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00101164, -0.00113109, -0.000991826");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0038674, 0.00393764, 0.00408073");
        }
      }
      internal_power () {
        when : "CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00101696, -0.00114182, -0.00101357");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00385788, 0.00391909, 0.00406752");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.0021736;
      rise_capacitance : 0.00217358;
      fall_capacitance : 0.0021736;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.631641, 0.636035", \
            "0.748828, 0.753223" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.630566, -0.633887", \
            "-0.746777, -0.751758" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.579508, 0.642187");
        }
      }
      internal_power () {
        when : "!CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0230935, 0.0230024, 0.0228769");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0410762, 0.0410362, 0.0409239");
        }
      }
      internal_power () {
        when : "CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.000110842, -0.000197971, -0.000258931");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.011344, 0.0113125, 0.0112998");
        }
      }
      internal_power () {
        when : "!(!IQ1&!IQ2&!IQ3)";
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (ACK) {
      direction : "output";
      function : "IQ3";
      max_capacitance : 0.0373528;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.415467, 0.450067, 0.554367, 1.07117", \
            "0.452733, 0.487333, 0.592833, 1.10973", \
            "0.593633, 0.628333, 0.734233, 1.25103" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0761, 0.1108, 0.2412, 0.9733", \
            "0.076, 0.1109, 0.2412, 0.9732", \
            "0.076, 0.1109, 0.2412, 0.9732" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.340767, 0.376967, 0.477367, 0.936567", \
            "0.377833, 0.414133, 0.515733, 0.974933", \
            "0.517733, 0.553933, 0.655833, 1.11503" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0818, 0.1118, 0.2155, 0.8104", \
            "0.0818, 0.1118, 0.2155, 0.8104", \
            "0.0819, 0.1118, 0.2156, 0.8105" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.83037, 0.86853, 0.97116, 1.4313", \
            "0.86662, 0.90478, 1.00867, 1.4689", \
            "1.00335, 1.04151, 1.14582, 1.606" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.09079, 0.11968, 0.21946, 0.8107", \
            "0.09079, 0.11968, 0.21947, 0.8107", \
            "0.0908, 0.1197, 0.21942, 0.8107" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0285836, 0.0285911, 0.0286128, 0.0291535", \
            "0.0284936, 0.0285012, 0.0285656, 0.0291071", \
            "0.0284121, 0.0284208, 0.0284979, 0.0290412" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0271631, 0.0272401, 0.0273145, 0.0274115", \
            "0.0270693, 0.0271462, 0.0272565, 0.0273541", \
            "0.0269152, 0.0269903, 0.0271048, 0.0272076" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.182107, 0.181844, 0.18178, 0.181945", \
            "0.182024, 0.181743, 0.181728, 0.181894", \
            "0.181844, 0.18152, 0.181526, 0.181688" \
          );
        }
      }
    }
    pin (VALID) {
      direction : "output";
      function : "(IQ2&!IQ3)";
      max_capacitance : 0.0273081;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.550133, 0.586333, 0.714033, 1.39033", \
            "0.587367, 0.623567, 0.752467, 1.42887", \
            "0.728267, 0.764567, 0.893767, 1.57017" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0445, 0.0895, 0.2636, 1.1941", \
            "0.0445, 0.0895, 0.2636, 1.1941", \
            "0.0445, 0.0894, 0.2636, 1.1942" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.502867, 0.544567, 0.688667, 1.34377", \
            "0.540133, 0.581733, 0.727133, 1.42453", \
            "0.681133, 0.722733, 0.868433, 1.61643" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0639, 0.1143, 0.3061, 1.334", \
            "0.0639, 0.1143, 0.306, 1.334", \
            "0.0639, 0.1142, 0.306, 1.334" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.9904, 1.03333, 1.1769, 1.9312", \
            "1.02665, 1.06958, 1.2144, 1.9687", \
            "1.16346, 1.20639, 1.3516, 2.1059" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.04843, 0.09742, 0.2884, 1.3152", \
            "0.04844, 0.09742, 0.2884, 1.3152", \
            "0.04843, 0.09743, 0.2884, 1.3151" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.033599, 0.0336968, 0.0337382, 0.0337964", \
            "0.0335035, 0.0336014, 0.0336829, 0.0337414", \
            "0.0334341, 0.0335319, 0.0336208, 0.0336787" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0286162, 0.0286973, 0.0287625, 0.0364434", \
            "0.0285263, 0.0286075, 0.0287141, 0.035334", \
            "0.0284446, 0.0285269, 0.0286403, 0.0312582" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.161123, 0.161329, 0.161357, 0.161471", \
            "0.16104, 0.161243, 0.161304, 0.161418", \
            "0.160899, 0.161036, 0.161113, 0.161228" \
          );
        }
      }
    }
  }
}
