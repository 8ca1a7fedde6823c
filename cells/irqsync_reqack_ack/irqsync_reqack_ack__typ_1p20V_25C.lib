library (irqsync_reqack_ack__typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    cell_leakage_power : 996.228;
    leakage_power () {
      value : 935.704;
      when : "!ACK&!CLK&!REQ&!RESET_B&!VALID";
    }
    leakage_power () {
      value : 1043.67;
      when : "!ACK&!CLK&!REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 1062.71;
      when : "!ACK&!CLK&!REQ&RESET_B&VALID";
    }
    leakage_power () {
      value : 999.27;
      when : "!ACK&!CLK&REQ&!RESET_B&!VALID";
    }
    leakage_power () {
      value : 1036.42;
      when : "!ACK&!CLK&REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 1055.45;
      when : "!ACK&!CLK&REQ&RESET_B&VALID";
    }
    leakage_power () {
      value : 893.271;
      when : "!ACK&CLK&!REQ&!RESET_B&!VALID";
    }
    leakage_power () {
      value : 977.127;
      when : "!ACK&CLK&!REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 1059.64;
      when : "!ACK&CLK&!REQ&RESET_B&VALID";
    }
    leakage_power () {
      value : 956.83;
      when : "!ACK&CLK&REQ&!RESET_B&!VALID";
    }
    leakage_power () {
      value : 965.304;
      when : "!ACK&CLK&REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 1047.82;
      when : "!ACK&CLK&REQ&RESET_B&VALID";
    }
    leakage_power () {
      value : 992.815;
      when : "ACK&!CLK&!REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 985.561;
      when : "ACK&!CLK&REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 969.939;
      when : "ACK&CLK&!REQ&RESET_B&!VALID";
    }
    leakage_power () {
      value : 958.116;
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
      capacitance : 0.00294277;
      rise_capacitance : 0.00293291;
      fall_capacitance : 0.00294277;
      max_transition : 0.4;
      minimum_period () {
        constraint : 0.738281;
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.156657, 0.5");
        }
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.368327, 0.5");
        }
      }
      internal_power () {
        when : "!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3))))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0256898, 0.0256038, 0.0256088");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0345639, 0.0345742, 0.0346909");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0846852, 0.0846789, 0.085087");
        }
      }
    }
    pin (REQ) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429361;
      rise_capacitance : 0.0429361;
      fall_capacitance : 0.0346877;
      max_transition : 0.23683;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.025, -0.126562", \
            "0.1125, 0.01875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0109375, -0.071875", \
            "0.1375, 0.0671875" \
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
            "0.0390625, 0.142187", \
            "-0.0984375, -0.0046875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.0046875, 0.08125", \
            "-0.13125, -0.059375" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.000654223, 0.00145234, 0.0076142");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.021282, 0.0290365, 0.0571556");
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00145681, -0.00147576, -0.000960708");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00448946, 0.0049422, 0.00547879");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00143707, -0.00146981, -0.000944184");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00449452, 0.00496019, 0.00548845");
        }
      }
      internal_power () {
        when : "CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00145284, -0.00147644, -0.000960744");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00448652, 0.00494369, 0.00547878");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00226958;
      rise_capacitance : 0.00226958;
      fall_capacitance : 0.00226865;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.403125, 0.426563", \
            "0.511523, 0.534961" \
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
            "-0.401465, -0.426367", \
            "-0.509375, -0.532617" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.341781, 0.5");
        }
      }
      internal_power () {
        when : "!CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0295466, 0.0294026, 0.0293434");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0515952, 0.0515321, 0.0516588");
        }
      }
      internal_power () {
        when : "CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.000253354, -0.00038253, -0.000331387");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.014334, 0.0142979, 0.0144715");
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
      max_capacitance : 0.0608529;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.260867, 0.282867, 0.349667, 0.680767", \
            "0.297033, 0.319033, 0.387233, 0.718233", \
            "0.423233, 0.445233, 0.513633, 0.844733" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0499, 0.0725, 0.158, 0.6318", \
            "0.0499, 0.0725, 0.158, 0.6317", \
            "0.0499, 0.0725, 0.1581, 0.6317" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.214967, 0.237367, 0.298667, 0.573367", \
            "0.250933, 0.273433, 0.335933, 0.610633", \
            "0.375833, 0.398233, 0.461033, 0.735833" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0521, 0.0701, 0.1328, 0.4879", \
            "0.052, 0.0701, 0.1329, 0.4878", \
            "0.0522, 0.0703, 0.1329, 0.4879" \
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
            "0.49914, 0.52299, 0.58559, 0.8611", \
            "0.53375, 0.5576, 0.62147, 0.8969", \
            "0.65509, 0.67893, 0.74336, 1.0188" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.05877, 0.07577, 0.13568, 0.4882", \
            "0.05878, 0.07578, 0.13569, 0.4882", \
            "0.05877, 0.07579, 0.13567, 0.4882" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0357996, 0.0358094, 0.0358708, 0.0367236", \
            "0.035663, 0.0356735, 0.0358367, 0.03669", \
            "0.0358183, 0.0358316, 0.0359878, 0.0368424" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0340978, 0.0341935, 0.0342678, 0.0343764", \
            "0.0339422, 0.0340375, 0.034196, 0.0343057", \
            "0.0338886, 0.0339752, 0.0341249, 0.0342478" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.217429, 0.217016, 0.216854, 0.217034", \
            "0.217236, 0.216804, 0.216746, 0.216926", \
            "0.217777, 0.21734, 0.217361, 0.217543" \
          );
        }
      }
    }
    pin (VALID) {
      direction : "output";
      function : "(IQ2&!IQ3)";
      max_capacitance : 0.0488032;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.343633, 0.366933, 0.448533, 0.878333", \
            "0.379867, 0.403067, 0.486067, 0.915867", \
            "0.506067, 0.529267, 0.612467, 1.04237" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0288, 0.0578, 0.1703, 0.7706", \
            "0.0288, 0.0578, 0.1702, 0.7706", \
            "0.0288, 0.0579, 0.1702, 0.7706" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.313367, 0.338167, 0.423167, 0.862367", \
            "0.349533, 0.374333, 0.460633, 0.902133", \
            "0.475733, 0.500533, 0.587033, 1.03033" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0392, 0.0687, 0.1815, 0.7881", \
            "0.0392, 0.0687, 0.1815, 0.7882", \
            "0.0392, 0.0686, 0.1816, 0.7882" \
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
            "0.5974, 0.6232, 0.7076, 1.1505", \
            "0.632, 0.65781, 0.7435, 1.1864", \
            "0.75343, 0.77924, 0.8655, 1.3084" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02922, 0.05791, 0.17031, 0.7766", \
            "0.02922, 0.05791, 0.17032, 0.7766", \
            "0.02922, 0.05791, 0.17032, 0.7766" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0422322, 0.0423625, 0.0424135, 0.0424668", \
            "0.0420878, 0.0422184, 0.0423666, 0.04242", \
            "0.0422665, 0.0423974, 0.0425677, 0.042624" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0358426, 0.0359477, 0.0360287, 0.0368336", \
            "0.035706, 0.0358117, 0.035994, 0.0366316", \
            "0.035861, 0.0359689, 0.0361457, 0.0363797" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.194084, 0.194356, 0.194273, 0.194401", \
            "0.19389, 0.19416, 0.194167, 0.194296", \
            "0.194551, 0.194821, 0.194921, 0.195048" \
          );
        }
      }
    }
  }
}
