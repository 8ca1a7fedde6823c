library (irqsync_reqack_req__fast_1p32V_m40C) {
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
  cell (irqsync_reqack_req) {
    area : 107.05;
    cell_leakage_power : 1585.16;
    leakage_power () {
      value : 1732.12;
      when : "!ACK&!ACK_S&!CLK&!REQ&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 1731.59;
      when : "!ACK&!ACK_S&!CLK&!REQ&!RESET_B&SEND";
    }
    leakage_power () {
      value : 1836.44;
      when : "!ACK&!ACK_S&!CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1753.99;
      when : "!ACK&!ACK_S&!CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1822.63;
      when : "!ACK&!ACK_S&!CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1696.25;
      when : "!ACK&!ACK_S&!CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1670.73;
      when : "!ACK&!ACK_S&CLK&!REQ&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 1670.2;
      when : "!ACK&!ACK_S&CLK&!REQ&!RESET_B&SEND";
    }
    leakage_power () {
      value : 1449.51;
      when : "!ACK&!ACK_S&CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1448.99;
      when : "!ACK&!ACK_S&CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1471.58;
      when : "!ACK&!ACK_S&CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1392.17;
      when : "!ACK&!ACK_S&CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1800.67;
      when : "!ACK&ACK_S&!CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1718.23;
      when : "!ACK&ACK_S&!CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1786.86;
      when : "!ACK&ACK_S&!CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1660.49;
      when : "!ACK&ACK_S&!CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1418.98;
      when : "!ACK&ACK_S&CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1418.47;
      when : "!ACK&ACK_S&CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1441.05;
      when : "!ACK&ACK_S&CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1361.65;
      when : "!ACK&ACK_S&CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1731.6;
      when : "ACK&!ACK_S&!CLK&!REQ&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 1731.08;
      when : "ACK&!ACK_S&!CLK&!REQ&!RESET_B&SEND";
    }
    leakage_power () {
      value : 1731.79;
      when : "ACK&!ACK_S&!CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1649.39;
      when : "ACK&!ACK_S&!CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1717.95;
      when : "ACK&!ACK_S&!CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1591.64;
      when : "ACK&!ACK_S&!CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1670.21;
      when : "ACK&!ACK_S&CLK&!REQ&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 1669.69;
      when : "ACK&!ACK_S&CLK&!REQ&!RESET_B&SEND";
    }
    leakage_power () {
      value : 1409.55;
      when : "ACK&!ACK_S&CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1409.04;
      when : "ACK&!ACK_S&CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1431.62;
      when : "ACK&!ACK_S&CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1352.22;
      when : "ACK&!ACK_S&CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1696.02;
      when : "ACK&ACK_S&!CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1613.63;
      when : "ACK&ACK_S&!CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1682.18;
      when : "ACK&ACK_S&!CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1555.88;
      when : "ACK&ACK_S&!CLK&REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1379.03;
      when : "ACK&ACK_S&CLK&!REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1378.51;
      when : "ACK&ACK_S&CLK&!REQ&RESET_B&SEND";
    }
    leakage_power () {
      value : 1401.09;
      when : "ACK&ACK_S&CLK&REQ&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1321.7;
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
      capacitance : 0.00309796;
      rise_capacitance : 0.00309326;
      fall_capacitance : 0.00309796;
      max_transition : 0.4;
      minimum_period () {
        constraint : 0.484375;
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.11377, 0.5");
        }
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.242432, 0.5");
        }
      }
      internal_power () {
        when : "!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0231975, 0.023221, 0.0238789");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0306007, 0.0305068, 0.0314568");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0915559, 0.0913695, 0.0949049");
        }
      }
    }
    pin (ACK) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0520605;
      rise_capacitance : 0.0520605;
      fall_capacitance : 0.0426928;
      max_transition : 0.194596;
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
            "0.009375, -0.0578125", \
            "0.121875, 0.075" \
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
            "0.025, 0.10625", \
            "-0.101562, -0.0359375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.003125, 0.065625", \
            "-0.117188, -0.06875" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.000794559, 0.00321104, 0.0179711");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0277636, 0.0425015, 0.0937216");
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00201608, -0.00161756, 0.000407552");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00559053, 0.00641092, 0.00851402");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00196277, -0.00162205, 0.00040944");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00558548, 0.00641114, 0.00851847");
        }
      }
      internal_power () {
        when : "CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00200754, -0.00161807, 0.000407355");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00558285, 0.00641223, 0.00851388");
        }
      }
    }
    pin (SEND) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0519997;
      rise_capacitance : 0.0519997;
      fall_capacitance : 0.0426299;
      max_transition : 0.191926;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.0140625, -0.0953125", \
            "0.110938, 0.0453125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0140625, -0.0515625", \
            "0.129688, 0.0796875" \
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
            "0.0546875, 0.126562", \
            "-0.025, -0.0125" \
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
          values ("0.000870169, 0.00322048, 0.01799");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0277241, 0.0424045, 0.0936223");
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00195208, -0.00161699, 0.000410205");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00563184, 0.00638032, 0.00849951");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00189921, -0.0016147, 0.000414466");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00562849, 0.00638314, 0.00850188");
        }
      }
      internal_power () {
        when : "CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.0019436, -0.00161751, 0.000410006");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00562409, 0.00638163, 0.00849936");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00239917;
      rise_capacitance : 0.00237911;
      fall_capacitance : 0.00239917;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.268359, 0.30498", \
            "0.354785, 0.389941" \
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
            "-0.35332, -0.388184" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.225098, 0.5");
        }
      }
      internal_power () {
        when : "!CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0439943, 0.0436913, 0.0444311");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0834139, 0.0835372, 0.085305");
        }
      }
      internal_power () {
        when : "CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.000436611, -0.00055074, 0.000185068");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0175522, 0.01771, 0.0187449");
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
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.16272, 0.18018, 0.22622, 0.43738", \
            "0.19666, 0.21412, 0.26148, 0.47263", \
            "0.2952, 0.3127, 0.3599, 0.5711" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02302, 0.03831, 0.09181, 0.39203", \
            "0.02302, 0.0383, 0.09176, 0.392", \
            "0.023, 0.0383, 0.0917, 0.3921" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.13273, 0.14999, 0.19278, 0.37545", \
            "0.16647, 0.18372, 0.22782, 0.41049", \
            "0.2637, 0.2811, 0.3254, 0.5082" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02176, 0.03621, 0.08112, 0.323", \
            "0.02174, 0.03621, 0.08091, 0.32298", \
            "0.0227, 0.0369, 0.0813, 0.323" \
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
            "0.31831, 0.33663, 0.37944, 0.5626", \
            "0.35077, 0.36909, 0.41318, 0.59634", \
            "0.44644, 0.46476, 0.50955, 0.69271" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02476, 0.03891, 0.0824, 0.32313", \
            "0.02476, 0.03891, 0.08252, 0.32315", \
            "0.02476, 0.03889, 0.08247, 0.32316" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0399293, 0.0399381, 0.0400503, 0.0402283", \
            "0.0398004, 0.0398092, 0.0401001, 0.0402758", \
            "0.0411204, 0.0411341, 0.0414126, 0.0416038" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0383197, 0.0384149, 0.0385887, 0.0387292", \
            "0.0381295, 0.0382235, 0.0385583, 0.0387078", \
            "0.0391866, 0.0392362, 0.0395291, 0.0396993" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.18735, 0.187362, 0.186923, 0.187109", \
            "0.187125, 0.187111, 0.187076, 0.187235", \
            "0.190245, 0.190236, 0.190533, 0.190698" \
          );
        }
      }
    }
    pin (REQ) {
      direction : "output";
      function : "IQ3";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.160967, 0.178557, 0.224457, 0.435367", \
            "0.194893, 0.212483, 0.259683, 0.470603", \
            "0.293503, 0.311063, 0.358073, 0.569083" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02179, 0.0371, 0.09065, 0.39085", \
            "0.02179, 0.0371, 0.09041, 0.39088", \
            "0.02169, 0.03704, 0.0904, 0.39089" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.129727, 0.147027, 0.189527, 0.371757", \
            "0.163463, 0.180763, 0.224593, 0.406803", \
            "0.260543, 0.278053, 0.322003, 0.504383" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02041, 0.03492, 0.07968, 0.3219", \
            "0.0204, 0.03491, 0.07968, 0.32192", \
            "0.02144, 0.0357, 0.08005, 0.32199" \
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
            "0.31854, 0.33687, 0.37985, 0.56247", \
            "0.35097, 0.3693, 0.4136, 0.59621", \
            "0.44502, 0.46335, 0.5082, 0.69083" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02306, 0.03743, 0.08088, 0.32194", \
            "0.02306, 0.03743, 0.08111, 0.32198", \
            "0.02307, 0.03743, 0.08094, 0.32197" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0399275, 0.0399341, 0.040052, 0.0402389", \
            "0.0398049, 0.0398121, 0.0400842, 0.0402706", \
            "0.0411139, 0.0411263, 0.0414304, 0.0416302" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0377177, 0.0378175, 0.0379753, 0.0381201", \
            "0.037537, 0.0376356, 0.0379987, 0.0381543", \
            "0.0385967, 0.0386462, 0.0389181, 0.0390959" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.107975, 0.107994, 0.107752, 0.107981", \
            "0.107805, 0.107798, 0.107881, 0.108083", \
            "0.109383, 0.10938, 0.109669, 0.109876" \
          );
        }
      }
    }
  }
}
