library (irqsync_sync2r_x1__fast_1p32V_m40C) {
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
  cell (irqsync_sync2r_x1) {
    area : 108.864;
    cell_leakage_power : 1608.67;
    leakage_power () {
      value : 1737.57;
      when : "!CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1912.96;
      when : "!CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 1834.32;
      when : "!CLK&!D&Q&RESET_B";
    }
    leakage_power () {
      value : 1680.84;
      when : "!CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1857.81;
      when : "!CLK&D&!Q&RESET_B";
    }
    leakage_power () {
      value : 1779.17;
      when : "!CLK&D&Q&RESET_B";
    }
    leakage_power () {
      value : 1622.74;
      when : "CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1392.41;
      when : "CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 1324.44;
      when : "CLK&!D&Q&RESET_B";
    }
    leakage_power () {
      value : 1566.01;
      when : "CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1331.87;
      when : "CLK&D&!Q&RESET_B";
    }
    leakage_power () {
      value : 1263.91;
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
      capacitance : 0.00923924;
      rise_capacitance : 0.00920977;
      fall_capacitance : 0.00923924;
      max_transition : 0.4;
      minimum_period () {
        constraint : 0.510417;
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
          values ("0.252116, 0.5");
        }
      }
      internal_power () {
        when : "!RESET_B|(!((IQ1)^(IQ2)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0164928, 0.0165551, 0.0192571");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0430956, 0.0427376, 0.0458561");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ1)^(IQ2))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.100827, 0.100293, 0.107231");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.00243878;
      rise_capacitance : 0.0024337;
      fall_capacitance : 0.00243878;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.151563, 0.154687", \
            "0.220312, 0.223437" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.134375, 0.135937", \
            "0.203125, 0.204687" \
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
            "-0.140625, -0.15", \
            "-0.209375, -0.21875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.123438, -0.132812", \
            "-0.190625, -0.2" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0374141, 0.0370436, 0.0392774");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0424319, 0.0429197, 0.0471026");
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00707541, 0.00663008, 0.00812122");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00957855, 0.00980394, 0.0111952");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00690922, 0.00641479, 0.00799575");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00955613, 0.009773, 0.0111864");
        }
      }
      internal_power () {
        when : "CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00708297, 0.00663775, 0.0081264");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00957734, 0.00980744, 0.011195");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.0023963;
      rise_capacitance : 0.0023963;
      fall_capacitance : 0.00239577;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.283008, 0.316699", \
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
            "-0.281934, -0.315137", \
            "-0.35498, -0.389844" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.146582, 0.5");
        }
      }
      internal_power () {
        when : "!CLK&!IQ1&!IQ2";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0569216, 0.0565431, 0.0576838");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0446604, 0.044712, 0.0469615");
        }
      }
      internal_power () {
        when : "CLK&!IQ1&!IQ2";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00022741, -0.0002821, 0.00064274");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0110678, 0.0113435, 0.0125173");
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
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.08718, 0.10257, 0.14629, 0.34452", \
            "0.11535, 0.13075, 0.17443, 0.37272", \
            "0.1589, 0.1742, 0.2181, 0.4163" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.01993, 0.03445, 0.08559, 0.36884", \
            "0.0199, 0.03444, 0.08559, 0.36881", \
            "0.0197, 0.0344, 0.0856, 0.3688" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0885, 0.10367, 0.13962, 0.27015", \
            "0.1155, 0.13059, 0.16669, 0.2972", \
            "0.1594, 0.1743, 0.2107, 0.3413" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02133, 0.03254, 0.06504, 0.2253", \
            "0.0212, 0.03247, 0.06491, 0.2253", \
            "0.0214, 0.0326, 0.0652, 0.2253" \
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
            "0.21861, 0.23387, 0.26886, 0.39967", \
            "0.25089, 0.26616, 0.30228, 0.43311", \
            "0.3385, 0.35375, 0.39012, 0.52102" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02315, 0.03405, 0.06553, 0.22552", \
            "0.02315, 0.03405, 0.06559, 0.22551", \
            "0.02331, 0.03412, 0.06561, 0.22548" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0262559, 0.0263488, 0.0264935, 0.0268303", \
            "0.0261149, 0.0262107, 0.0266516, 0.0269412", \
            "0.0301868, 0.0302862, 0.0308974, 0.0311705" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0275163, 0.0276078, 0.0275386, 0.027691", \
            "0.0271605, 0.027243, 0.0274705, 0.0276342", \
            "0.030977, 0.0310126, 0.0314621, 0.0316657" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.119209, 0.119189, 0.118861, 0.119158", \
            "0.11935, 0.119299, 0.119413, 0.119686", \
            "0.129604, 0.129532, 0.129849, 0.130131" \
          );
        }
      }
    }
  }
}
