library (irqsync_reqack_req__slow_1p08V_125C) {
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
  cell (irqsync_reqack_req) {
    area : 107.05;
    cell_leakage_power : 5289.3;
    leakage_power () {
      value : 4156.2;
      when : "!ACK&!ACK_S&!CLK&!REQ&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 4701.11;
      when : "!ACK&!ACK_S&!CLK&!REQ&!RESET_B&SEND";
    }
    leakage_power () {
      value : 4958.48;
      when : "!ACK&!ACK_S&!CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5458.16;
      when : "!ACK&!ACK_S&!CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 5099.73;
      when : "!ACK&!ACK_S&!CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5175.05;
      when : "!ACK&!ACK_S&!CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 3998.05;
      when : "!ACK&!ACK_S&CLK&!REQ&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 4542.97;
      when : "!ACK&!ACK_S&CLK&!REQ&!RESET_B&SEND";
    }
    leakage_power () {
      value : 5180.66;
      when : "!ACK&!ACK_S&CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5725.58;
      when : "!ACK&!ACK_S&CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 5856.8;
      when : "!ACK&!ACK_S&CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5477.19;
      when : "!ACK&!ACK_S&CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 4887.55;
      when : "!ACK&ACK_S&!CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5387.24;
      when : "!ACK&ACK_S&!CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 5028.8;
      when : "!ACK&ACK_S&!CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5104.13;
      when : "!ACK&ACK_S&!CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 5240.44;
      when : "!ACK&ACK_S&CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5785.36;
      when : "!ACK&ACK_S&CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 5916.59;
      when : "!ACK&ACK_S&CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5536.97;
      when : "!ACK&ACK_S&CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 4701.12;
      when : "ACK&!ACK_S&!CLK&!REQ&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 5246.03;
      when : "ACK&!ACK_S&!CLK&!REQ&!RESET_B&SEND";
    }
    leakage_power () {
      value : 5245.67;
      when : "ACK&!ACK_S&!CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5745.24;
      when : "ACK&!ACK_S&!CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 5386.86;
      when : "ACK&!ACK_S&!CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5462.14;
      when : "ACK&!ACK_S&!CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 4542.96;
      when : "ACK&!ACK_S&CLK&!REQ&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 5087.89;
      when : "ACK&!ACK_S&CLK&!REQ&!RESET_B&SEND";
    }
    leakage_power () {
      value : 5263.31;
      when : "ACK&!ACK_S&CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5808.24;
      when : "ACK&!ACK_S&CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 5939.46;
      when : "ACK&!ACK_S&CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5559.84;
      when : "ACK&!ACK_S&CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 5174.74;
      when : "ACK&ACK_S&!CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5674.33;
      when : "ACK&ACK_S&!CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 5315.93;
      when : "ACK&ACK_S&!CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5391.22;
      when : "ACK&ACK_S&!CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 5323.1;
      when : "ACK&ACK_S&CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5868.02;
      when : "ACK&ACK_S&CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 5999.24;
      when : "ACK&ACK_S&CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5619.63;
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
      capacitance : 0.00280637;
      rise_capacitance : 0.00280637;
      fall_capacitance : 0.0027695;
      max_transition : 0.4;
      minimum_period () {
        constraint : 1.13672;
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.234131, 0.5");
        }
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.567546, 0.632812");
        }
      }
      internal_power () {
        when : "!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.014953, 0.0149019, 0.0148246");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0187199, 0.0187702, 0.0187203");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0554072, 0.0554335, 0.0553611");
        }
      }
    }
    pin (ACK) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0327233;
      rise_capacitance : 0.0327233;
      fall_capacitance : 0.0283205;
      max_transition : 0.349904;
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
            "0.146875, 0.0546875" \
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
            "-0.071875, 0.0421875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.003125, 0.101562", \
            "-0.135937, -0.0390625" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.000345916, 0.00052083, 0.0030234");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0167307, 0.0203825, 0.0353942");
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00106358, -0.00114808, -0.00101908");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00386892, 0.00393908, 0.00407927");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00107222, -0.00114613, -0.00101072");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00387406, 0.00394123, 0.00408637");
        }
      }
      internal_power () {
        when : "CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00106415, -0.00114729, -0.00101927");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00386989, 0.00393897, 0.00407907");
        }
      }
    }
    pin (SEND) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0326798;
      rise_capacitance : 0.0326798;
      fall_capacitance : 0.0282793;
      max_transition : 0.344598;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.0453125, -0.160937", \
            "0.0953125, -0.0171875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0296875, -0.0671875", \
            "0.165625, 0.071875" \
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
            "0.128125, 0.232813", \
            "0.021875, 0.10625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0015625, 0.10625", \
            "-0.13125, -0.034375" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.000391668, 0.000522784, 0.00303066");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0167033, 0.0203164, 0.0353281");
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.0010215, -0.00114831, -0.00101921");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00389444, 0.00391806, 0.00406801");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00102969, -0.0011418, -0.00101059");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00389975, 0.00392272, 0.00407413");
        }
      }
      internal_power () {
        when : "CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.0010221, -0.00114752, -0.00101941");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00389542, 0.00391795, 0.00406782");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.0021833;
      rise_capacitance : 0.0021833;
      fall_capacitance : 0.00218146;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.628711, 0.633105", \
            "0.745898, 0.750293" \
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
            "-0.627246, -0.632227", \
            "-0.745117, -0.748437" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.568604, 0.63125");
        }
      }
      internal_power () {
        when : "!CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0271672, 0.0270759, 0.0269492");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0526675, 0.052611, 0.0524897");
        }
      }
      internal_power () {
        when : "CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.000110062, -0.000194833, -0.000259169");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0112768, 0.0112295, 0.0112183");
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
      max_capacitance : 0.0403911;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.38719, 0.42775, 0.53588, 1.05294", \
            "0.4244, 0.46496, 0.57435, 1.09141", \
            "0.5653, 0.6059, 0.7156, 1.2327" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.05252, 0.08828, 0.21503, 0.94072", \
            "0.05252, 0.08828, 0.21503, 0.94068", \
            "0.0525, 0.0883, 0.215, 0.9407" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.31394, 0.35589, 0.46072, 0.91949", \
            "0.35108, 0.39302, 0.49911, 0.95788", \
            "0.4909, 0.5328, 0.6392, 1.098" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.05235, 0.08728, 0.19359, 0.78812", \
            "0.05235, 0.08728, 0.19357, 0.78815", \
            "0.0524, 0.0873, 0.1935, 0.7881" \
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
            "0.79667, 0.84067, 0.94661, 1.4065", \
            "0.83292, 0.87691, 0.98412, 1.444", \
            "0.96959, 1.01358, 1.1212, 1.581" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.05807, 0.09213, 0.19592, 0.78829", \
            "0.05807, 0.09213, 0.19591, 0.7883", \
            "0.05807, 0.09212, 0.19593, 0.7883" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0254687, 0.0255202, 0.0255766, 0.025718", \
            "0.0253727, 0.0254243, 0.0255188, 0.0256608", \
            "0.0253023, 0.0253544, 0.0254594, 0.0256014" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0247393, 0.0248377, 0.0249405, 0.0250503", \
            "0.0246372, 0.0247356, 0.0248724, 0.0249828", \
            "0.0244828, 0.0245786, 0.0247174, 0.024832" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.12393, 0.124, 0.123966, 0.124128", \
            "0.123852, 0.123902, 0.123917, 0.124064", \
            "0.123685, 0.123703, 0.123736, 0.123881" \
          );
        }
      }
    }
    pin (REQ) {
      direction : "output";
      function : "IQ3";
      max_capacitance : 0.0406733;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.382557, 0.423367, 0.531217, 1.04799", \
            "0.419743, 0.460563, 0.569663, 1.08643", \
            "0.560593, 0.601403, 0.710853, 1.2276" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.04959, 0.0855, 0.2124, 0.93835", \
            "0.04959, 0.08549, 0.2124, 0.93836", \
            "0.04958, 0.08549, 0.21237, 0.93835" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.306137, 0.348117, 0.452267, 0.910327", \
            "0.343283, 0.385263, 0.490653, 0.948723", \
            "0.483173, 0.525093, 0.630753, 1.08885" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.049, 0.0841, 0.1905, 0.78595", \
            "0.04899, 0.0841, 0.19047, 0.78595", \
            "0.04898, 0.08407, 0.19045, 0.78594" \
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
            "0.79178, 0.83584, 0.9415, 1.4004", \
            "0.82802, 0.87208, 0.979, 1.4379", \
            "0.96455, 1.00861, 1.11594, 1.5748" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.05421, 0.08887, 0.19281, 0.78606", \
            "0.05421, 0.08888, 0.19279, 0.7861", \
            "0.05421, 0.08888, 0.19282, 0.786" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0254338, 0.0254872, 0.0255459, 0.025691", \
            "0.0253423, 0.0253959, 0.0254908, 0.025636", \
            "0.0252764, 0.0253305, 0.0254372, 0.025582" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0243363, 0.0244399, 0.024546, 0.0246534", \
            "0.02424, 0.0243434, 0.0244839, 0.0245917", \
            "0.0240727, 0.0241734, 0.024318, 0.0244312" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0708615, 0.0709358, 0.0709556, 0.0711275", \
            "0.0707894, 0.0708445, 0.0709126, 0.0710699", \
            "0.0706562, 0.0706838, 0.0707672, 0.0709247" \
          );
        }
      }
    }
  }
}
