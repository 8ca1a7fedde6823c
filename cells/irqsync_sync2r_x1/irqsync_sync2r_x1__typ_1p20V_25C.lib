library (irqsync_sync2r_x1__typ_1p20V_25C) {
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
  cell (irqsync_sync2r_x1) {
    area : 108.864;
    cell_leakage_power : 786.923;
    leakage_power () {
      value : 783.154;
      when : "!CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 943.748;
      when : "!CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 911.122;
      when : "!CLK&!D&Q&RESET_B";
    }
    leakage_power () {
      value : 782.474;
      when : "!CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 940.937;
      when : "!CLK&D&!Q&RESET_B";
    }
    leakage_power () {
      value : 908.312;
      when : "!CLK&D&Q&RESET_B";
    }
    leakage_power () {
      value : 703.562;
      when : "CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 713.251;
      when : "CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 685.007;
      when : "CLK&!D&Q&RESET_B";
    }
    leakage_power () {
      value : 702.882;
      when : "CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 698.438;
      when : "CLK&D&!Q&RESET_B";
    }
    leakage_power () {
      value : 670.193;
      when : "CLK&D&Q&RESET_B";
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
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00878208;
      rise_capacitance : 0.00874467;
      fall_capacitance : 0.00878208;
      max_transition : 0.4;
      minimum_period () {
        constraint : 0.769531;
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.0833333, 0.5");
        }
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.378011, 0.5");
        }
      }
      internal_power () {
        when : "!RESET_B|(!((IQ1)^(IQ2)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0134563, 0.0129465, 0.0135786");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0340376, 0.0337188, 0.0340673");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ1)^(IQ2))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.079167, 0.0786574, 0.079591");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.002327;
      rise_capacitance : 0.00232521;
      fall_capacitance : 0.002327;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.215625, 0.196875", \
            "0.309375, 0.290625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.192188, 0.171875", \
            "0.282812, 0.260937" \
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
            "-0.196875, -0.185938", \
            "-0.289062, -0.278125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.173437, -0.1625", \
            "-0.260937, -0.25" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0295556, 0.0293605, 0.0298247");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0338086, 0.0336946, 0.0351565");
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00560633, 0.00540097, 0.00564653");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00775451, 0.007626, 0.00790007");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00547818, 0.00527966, 0.00550307");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00774371, 0.0076169, 0.00789715");
        }
      }
      internal_power () {
        when : "CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00561056, 0.00540629, 0.00564479");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00775291, 0.00762683, 0.00790021");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00229736;
      rise_capacitance : 0.00229478;
      fall_capacitance : 0.00229736;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.411914, 0.423633", \
            "0.508594, 0.521777" \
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
            "-0.409766, -0.423047", \
            "-0.507715, -0.519336" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.221826, 0.5");
        }
      }
      internal_power () {
        when : "!CLK&!IQ1&!IQ2";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0449474, 0.0447725, 0.0447363");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0355354, 0.0353834, 0.0359633");
        }
      }
      internal_power () {
        when : "CLK&!IQ1&!IQ2";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-5.71048e-05, -0.00020058, -6.8576e-05");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00895577, 0.00888574, 0.00915375");
        }
      }
      internal_power () {
        when : "!(!IQ1&!IQ2)";
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ2";
      max_capacitance : 0.0686972;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.1278, 0.15057, 0.21631, 0.52722", \
            "0.1624, 0.18518, 0.2505, 0.56138", \
            "0.2357, 0.2585, 0.3245, 0.6353" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02894, 0.05101, 0.13032, 0.57329", \
            "0.02894, 0.05101, 0.13039, 0.57328", \
            "0.0289, 0.0509, 0.1304, 0.5733" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.13319, 0.15621, 0.20977, 0.4045", \
            "0.16628, 0.18925, 0.2426, 0.43735", \
            "0.238, 0.2608, 0.3149, 0.5097" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.03233, 0.04887, 0.09526, 0.32802", \
            "0.03224, 0.04882, 0.09529, 0.32802", \
            "0.0321, 0.0487, 0.0952, 0.3281" \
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
            "0.3322, 0.35528, 0.40783, 0.6029", \
            "0.36675, 0.38984, 0.44368, 0.63874", \
            "0.48228, 0.50536, 0.55953, 0.75465" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.03444, 0.0505, 0.096, 0.32818", \
            "0.03444, 0.05049, 0.09599, 0.32819", \
            "0.03445, 0.0505, 0.09601, 0.32823" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0212702, 0.0213757, 0.0214046, 0.0216348", \
            "0.02083, 0.0209371, 0.0207065, 0.0209328", \
            "0.0214801, 0.0215908, 0.0218216, 0.0220464" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0223099, 0.0224486, 0.0224929, 0.0226294", \
            "0.0217514, 0.0218875, 0.0216274, 0.0217643", \
            "0.0221465, 0.0222601, 0.0225259, 0.0226924" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0938008, 0.0938789, 0.0938178, 0.0940555", \
            "0.0935993, 0.0936541, 0.0936595, 0.0938788", \
            "0.0979116, 0.097957, 0.0979693, 0.0982016" \
          );
        }
      }
    }
  }
}
