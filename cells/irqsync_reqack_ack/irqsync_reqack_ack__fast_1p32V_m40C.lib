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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_m40C;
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
    cell_leakage_power : 1763.41;
    leakage_power () {
      value : 1867.36;
      when : "!ACK&!CLK&!REQ&!RESET_B&!VALID";
    }
    leakage_power () {
      value : 1971.71;
      when : "!ACK&!CLK&!REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 2027.7;
      when : "!ACK&!CLK&!REQ&RESET_B&VALID";
    }
    leakage_power () {
      value : 1866.85;
      when : "!ACK&!CLK&REQ&!RESET_B&!VALID";
    }
    leakage_power () {
      value : 1866.97;
      when : "!ACK&!CLK&REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 1922.94;
      when : "!ACK&!CLK&REQ&RESET_B&VALID";
    }
    leakage_power () {
      value : 1805.98;
      when : "!ACK&CLK&!REQ&!RESET_B&!VALID";
    }
    leakage_power () {
      value : 1584.76;
      when : "!ACK&CLK&!REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 1671.36;
      when : "!ACK&CLK&!REQ&RESET_B&VALID";
    }
    leakage_power () {
      value : 1805.46;
      when : "!ACK&CLK&REQ&!RESET_B&!VALID";
    }
    leakage_power () {
      value : 1544.81;
      when : "!ACK&CLK&REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 1631.4;
      when : "!ACK&CLK&REQ&RESET_B&VALID";
    }
    leakage_power () {
      value : 1881.16;
      when : "ACK&!CLK&!REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 1776.42;
      when : "ACK&!CLK&REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 1514.78;
      when : "ACK&CLK&!REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 1474.82;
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
      capacitance : 0.00309547;
      rise_capacitance : 0.0030866;
      fall_capacitance : 0.00309547;
      max_transition : 0.4;
      minimum_period () {
        constraint : 0.486979;
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.116536, 0.5");
        }
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.242432, 0.5");
        }
      }
      internal_power () {
        when : "!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3))))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0318685, 0.0318508, 0.0326435");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0443049, 0.0442119, 0.0457104");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.109021, 0.108905, 0.112953");
        }
      }
    }
    pin (REQ) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0520084;
      rise_capacitance : 0.0520084;
      fall_capacitance : 0.042649;
      max_transition : 0.192042;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.015625, -0.096875", \
            "0.109375, 0.0453125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0078125, -0.0578125", \
            "0.121875, 0.0734375" \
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
            "0.025, 0.107812", \
            "-0.101562, -0.0359375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.003125, 0.065625", \
            "-0.115625, -0.0671875" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00087605, 0.00323067, 0.0179752");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0277364, 0.0424739, 0.0936989");
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00194556, -0.00160991, 0.000416385");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00557491, 0.00638129, 0.00849684");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00190212, -0.00160753, 0.000429988");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00557407, 0.00640028, 0.00850466");
        }
      }
      internal_power () {
        when : "CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.0019369, -0.00161041, 0.000416187");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0055671, 0.00638261, 0.00849669");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00237522;
      rise_capacitance : 0.00237522;
      fall_capacitance : 0.00237292;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.269824, 0.30498", \
            "0.35625, 0.391406" \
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
            "-0.266992, -0.303516", \
            "-0.35498, -0.389844" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.228369, 0.5");
        }
      }
      internal_power () {
        when : "!CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0373355, 0.0371081, 0.0378021");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0646982, 0.0648428, 0.06619");
        }
      }
      internal_power () {
        when : "CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00043806, -0.000556596, 0.000181658");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0176492, 0.0178327, 0.0188617");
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
      max_capacitance : 0.0981211;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.175767, 0.190367, 0.234567, 0.445567", \
            "0.209733, 0.224433, 0.269833, 0.480733", \
            "0.308433, 0.323133, 0.368333, 0.579333" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.035, 0.0497, 0.1048, 0.407", \
            "0.035, 0.0497, 0.1048, 0.4071", \
            "0.035, 0.0497, 0.1047, 0.4071" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.144767, 0.159467, 0.200367, 0.383467", \
            "0.178433, 0.193133, 0.235433, 0.418433", \
            "0.276033, 0.290833, 0.333133, 0.516333" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0361, 0.0481, 0.0912, 0.3334", \
            "0.0361, 0.0481, 0.0915, 0.3334", \
            "0.0369, 0.0487, 0.0917, 0.3335" \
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
            "0.33273, 0.34844, 0.38966, 0.5732", \
            "0.36519, 0.38091, 0.42343, 0.6069", \
            "0.46114, 0.47684, 0.52007, 0.7036" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.04146, 0.05221, 0.09357, 0.3336", \
            "0.04145, 0.05221, 0.09352, 0.3336", \
            "0.04143, 0.05221, 0.09346, 0.3336" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0444759, 0.0444907, 0.0447182, 0.046497", \
            "0.0443707, 0.0443859, 0.0448118, 0.0466", \
            "0.0456671, 0.0456861, 0.0460811, 0.047883" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0423914, 0.0424874, 0.0426295, 0.0427615", \
            "0.0422112, 0.0423057, 0.0425889, 0.0427436", \
            "0.0432289, 0.0432968, 0.0435321, 0.0437441" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.274769, 0.274304, 0.273798, 0.273971", \
            "0.27449, 0.274, 0.273933, 0.274109", \
            "0.279316, 0.278817, 0.27913, 0.279319" \
          );
        }
      }
    }
    pin (VALID) {
      direction : "output";
      function : "(IQ2&!IQ3)";
      max_capacitance : 0.0743467;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.229133, 0.244033, 0.295933, 0.566133", \
            "0.263067, 0.277967, 0.330967, 0.601267", \
            "0.361867, 0.376767, 0.429867, 0.700167" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0192, 0.0375, 0.1092, 0.4922", \
            "0.0192, 0.0375, 0.1092, 0.4922", \
            "0.0192, 0.0375, 0.1092, 0.4922" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.209967, 0.226267, 0.282767, 0.574067", \
            "0.243933, 0.260233, 0.318033, 0.609333", \
            "0.342633, 0.358933, 0.416433, 0.707733" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0273, 0.047, 0.1228, 0.5307", \
            "0.0273, 0.047, 0.1229, 0.5308", \
            "0.0273, 0.047, 0.1229, 0.5307" \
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
            "0.39532, 0.41238, 0.46802, 0.7591", \
            "0.42779, 0.44485, 0.50181, 0.7928", \
            "0.52393, 0.54099, 0.5986, 0.8897" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0195, 0.03871, 0.11433, 0.5222", \
            "0.0195, 0.03871, 0.11434, 0.5221", \
            "0.0195, 0.0387, 0.11438, 0.5221" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0525386, 0.0527014, 0.052975, 0.0530482", \
            "0.0524105, 0.0525735, 0.0530335, 0.0531115", \
            "0.0537504, 0.0539138, 0.0543296, 0.054421" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0445421, 0.0446689, 0.044844, 0.0450098", \
            "0.0444235, 0.0445509, 0.0449465, 0.0451066", \
            "0.0457194, 0.0458494, 0.0462672, 0.0464284" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.24567, 0.246006, 0.245637, 0.245816", \
            "0.2454, 0.245734, 0.245713, 0.246004", \
            "0.250467, 0.250804, 0.251026, 0.251216" \
          );
        }
      }
    }
  }
}
