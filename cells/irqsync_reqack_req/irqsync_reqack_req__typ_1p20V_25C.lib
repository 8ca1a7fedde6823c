library (irqsync_reqack_req__typ_1p20V_25C) {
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
  cell (irqsync_reqack_req) {
    area : 107.05;
    cell_leakage_power : 917.522;
    leakage_power () {
      value : 848.143;
      when : "!ACK&!ACK_S&!CLK&!REQ&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 911.704;
      when : "!ACK&!ACK_S&!CLK&!REQ&!RESET_B&SEND";
    }
    leakage_power () {
      value : 956.109;
      when : "!ACK&!ACK_S&!CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 986.005;
      when : "!ACK&!ACK_S&!CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 963.73;
      when : "!ACK&!ACK_S&!CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 919.564;
      when : "!ACK&!ACK_S&!CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 805.704;
      when : "!ACK&!ACK_S&CLK&!REQ&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 869.268;
      when : "!ACK&!ACK_S&CLK&!REQ&!RESET_B&SEND";
    }
    leakage_power () {
      value : 889.574;
      when : "!ACK&!ACK_S&CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 953.133;
      when : "!ACK&!ACK_S&CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 972.602;
      when : "!ACK&!ACK_S&CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 885.396;
      when : "!ACK&!ACK_S&CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 926.696;
      when : "!ACK&ACK_S&!CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 956.603;
      when : "!ACK&ACK_S&!CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 934.322;
      when : "!ACK&ACK_S&!CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 890.163;
      when : "!ACK&ACK_S&!CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 872.082;
      when : "!ACK&ACK_S&CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 935.651;
      when : "!ACK&ACK_S&CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 955.12;
      when : "!ACK&ACK_S&CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 867.914;
      when : "!ACK&ACK_S&CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 911.704;
      when : "ACK&!ACK_S&!CLK&!REQ&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 975.267;
      when : "ACK&!ACK_S&!CLK&!REQ&!RESET_B&SEND";
    }
    leakage_power () {
      value : 948.889;
      when : "ACK&!ACK_S&!CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 978.789;
      when : "ACK&!ACK_S&!CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 956.506;
      when : "ACK&!ACK_S&!CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 912.349;
      when : "ACK&!ACK_S&!CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 869.267;
      when : "ACK&!ACK_S&CLK&!REQ&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 932.826;
      when : "ACK&!ACK_S&CLK&!REQ&!RESET_B&SEND";
    }
    leakage_power () {
      value : 877.748;
      when : "ACK&!ACK_S&CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 941.309;
      when : "ACK&!ACK_S&CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 960.781;
      when : "ACK&!ACK_S&CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 873.567;
      when : "ACK&!ACK_S&CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 919.483;
      when : "ACK&ACK_S&!CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 949.393;
      when : "ACK&ACK_S&!CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 927.105;
      when : "ACK&ACK_S&!CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 882.951;
      when : "ACK&ACK_S&!CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 860.262;
      when : "ACK&ACK_S&CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 923.822;
      when : "ACK&ACK_S&CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 943.288;
      when : "ACK&ACK_S&CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 856.081;
      when : "ACK&ACK_S&CLK&REQ&RESET_B&SEND";
    }
    ff (IQ1, IQN1) {
      next_state : "ACK";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    ff (IQ2, IQN2) {
      next_state : "IQ1";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    ff (IQ3, IQN3) {
      next_state : "SEND";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00294552;
      rise_capacitance : 0.002945;
      fall_capacitance : 0.00294552;
      max_transition : 0.4;
      minimum_period () {
        constraint : 0.735677;
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.15389, 0.5");
        }
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.368327, 0.5");
        }
      }
      internal_power () {
        when : "!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0187205, 0.0186732, 0.0186779");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0240524, 0.0240391, 0.0240974");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0713776, 0.0713363, 0.0717103");
        }
      }
    }
    pin (ACK) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429783;
      rise_capacitance : 0.0429783;
      fall_capacitance : 0.0347283;
      max_transition : 0.240362;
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
            "-0.1, -0.0046875" \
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
          values ("0.000585738, 0.00143743, 0.00759331");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0213057, 0.0290576, 0.0571758");
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00151407, -0.00148132, -0.000967192");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00450382, 0.00496774, 0.00549366");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00150667, -0.00148326, -0.000962453");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00450486, 0.00496857, 0.00549886");
        }
      }
      internal_power () {
        when : "CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00151021, -0.00148199, -0.000967225");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00450103, 0.00496921, 0.00549365");
        }
      }
    }
    pin (SEND) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429271;
      rise_capacitance : 0.0429271;
      fall_capacitance : 0.0346758;
      max_transition : 0.236819;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.021875, -0.125", \
            "0.114063, 0.0203125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0203125, -0.0625", \
            "0.15, 0.0765625" \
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
            "0.0796875, 0.171875", \
            "-0.0125, 0.040625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.003125, 0.0828125", \
            "-0.128125, -0.0578125" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.000644492, 0.00144387, 0.00761209");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0212717, 0.0289802, 0.0570933");
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00146252, -0.00148223, -0.000966658");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00453301, 0.00494036, 0.00548034");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00145513, -0.00147861, -0.000960898");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00453443, 0.00494359, 0.00548385");
        }
      }
      internal_power () {
        when : "CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00145871, -0.00148291, -0.000966692");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00453024, 0.00494184, 0.00548033");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00228463;
      rise_capacitance : 0.00227839;
      fall_capacitance : 0.00228463;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.40166, 0.425098", \
            "0.508594, 0.533496" \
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
            "-0.399805, -0.424707", \
            "-0.507715, -0.530957" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.335238, 0.5");
        }
      }
      internal_power () {
        when : "!CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0347976, 0.0346525, 0.0345662");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0659981, 0.0659132, 0.0661349");
        }
      }
      internal_power () {
        when : "CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.000252024, -0.00037807, -0.000330247");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0142526, 0.0141962, 0.0143734");
        }
      }
      internal_power () {
        when : "!(!IQ1&!IQ2&!IQ3)";
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (ACK_S) {
      direction : "output";
      function : "IQ2";
      max_capacitance : 0.0643475;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.24226, 0.26812, 0.33742, 0.66864", \
            "0.27843, 0.30428, 0.37491, 0.70612", \
            "0.4045, 0.4303, 0.5012, 0.8324" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.03342, 0.05648, 0.13927, 0.60961", \
            "0.03343, 0.05648, 0.13925, 0.60961", \
            "0.0334, 0.0565, 0.1391, 0.6096" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.19748, 0.22376, 0.28802, 0.56265", \
            "0.23352, 0.25979, 0.32532, 0.59994", \
            "0.3582, 0.3845, 0.4503, 0.7249" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.03276, 0.05432, 0.11887, 0.47391", \
            "0.03274, 0.05431, 0.11894, 0.47389", \
            "0.0331, 0.0545, 0.119, 0.4739" \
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
            "0.47792, 0.50573, 0.57071, 0.8461", \
            "0.51251, 0.54033, 0.60658, 0.88198", \
            "0.63373, 0.66154, 0.72835, 1.00374" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.03693, 0.05798, 0.12071, 0.47417", \
            "0.03694, 0.05798, 0.12075, 0.47409", \
            "0.03693, 0.05796, 0.12077, 0.47413" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0320196, 0.0320717, 0.032147, 0.0323088", \
            "0.0318748, 0.0319268, 0.0320947, 0.032256", \
            "0.0320471, 0.0321016, 0.0322602, 0.0324204" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0309802, 0.0310986, 0.0312137, 0.0313338", \
            "0.0308143, 0.0309324, 0.0311299, 0.0312512", \
            "0.0307698, 0.0308737, 0.0310548, 0.0311911" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.148316, 0.14839, 0.14826, 0.148435", \
            "0.148146, 0.148198, 0.148172, 0.148328", \
            "0.148398, 0.148451, 0.148522, 0.14868" \
          );
        }
      }
    }
    pin (REQ) {
      direction : "output";
      function : "IQ3";
      max_capacitance : 0.0646353;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.239497, 0.265527, 0.334687, 0.665677", \
            "0.275663, 0.301693, 0.372143, 0.703133", \
            "0.401683, 0.427713, 0.498393, 0.829393" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.03159, 0.0547, 0.13743, 0.60798", \
            "0.03158, 0.05471, 0.13743, 0.60797", \
            "0.03153, 0.05467, 0.1375, 0.60798" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.192687, 0.219007, 0.282847, 0.556867", \
            "0.228743, 0.255053, 0.320113, 0.594143", \
            "0.353413, 0.379703, 0.445003, 0.719093" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.03068, 0.05233, 0.11705, 0.47245", \
            "0.03067, 0.05233, 0.117, 0.47245", \
            "0.03101, 0.05253, 0.11703, 0.47243" \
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
            "0.47742, 0.50527, 0.57023, 0.84484", \
            "0.51201, 0.53986, 0.6061, 0.88071", \
            "0.63243, 0.66027, 0.72697, 1.00159" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.03446, 0.05586, 0.11875, 0.47255", \
            "0.03446, 0.05586, 0.11878, 0.4725", \
            "0.03446, 0.05586, 0.11879, 0.47252" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0319919, 0.0320458, 0.0321283, 0.0322956", \
            "0.0318516, 0.0319055, 0.0320759, 0.0322428", \
            "0.0320182, 0.0320747, 0.0322307, 0.0323952" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0304823, 0.030607, 0.0307349, 0.0308551", \
            "0.0303241, 0.0304486, 0.0306593, 0.0307801", \
            "0.030274, 0.0303828, 0.03057, 0.0307069" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0856715, 0.085751, 0.0857254, 0.08592", \
            "0.0855246, 0.0855823, 0.0856552, 0.0858318", \
            "0.0855301, 0.0855905, 0.0857281, 0.0859063" \
          );
        }
      }
    }
  }
}
