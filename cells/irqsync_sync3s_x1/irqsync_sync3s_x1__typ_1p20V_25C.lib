library (irqsync_sync3s_x1__typ_1p20V_25C) {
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
  cell (irqsync_sync3s_x1) {
    area : 112.493;
    cell_leakage_power : 916.693;
    leakage_power () {
      value : 992.162;
      when : "!CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 918.948;
      when : "!CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 962.75;
      when : "!CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 967.286;
      when : "!CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 831.745;
      when : "!CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 937.87;
      when : "!CLK&D&Q&SET_B";
    }
    leakage_power () {
      value : 957.362;
      when : "CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 876.516;
      when : "CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 916.332;
      when : "CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 945.537;
      when : "CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 789.298;
      when : "CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 904.511;
      when : "CLK&D&Q&SET_B";
    }
    ff (IQ1, IQN1) {
      next_state : "D";
      clocked_on : "CLK";
      preset : "!SET_B";
    }
    ff (IQ2, IQN2) {
      next_state : "IQ1";
      clocked_on : "CLK";
      preset : "!SET_B";
    }
    ff (IQ3, IQN3) {
      next_state : "IQ2";
      clocked_on : "CLK";
      preset : "!SET_B";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00291713;
      rise_capacitance : 0.00290728;
      fall_capacitance : 0.00291713;
      max_transition : 0.4;
      minimum_period () {
        constraint : 0.734375;
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.152507, 0.5");
        }
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.366943, 0.5");
        }
      }
      internal_power () {
        when : "!SET_B|(!((IQ2)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0290485, 0.0289619, 0.0289855");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0427135, 0.0427197, 0.0428799");
        }
      }
      internal_power () {
        when : "!(!SET_B|(!((IQ2)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0873961, 0.0873863, 0.0878232");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429594;
      rise_capacitance : 0.0429594;
      fall_capacitance : 0.034655;
      max_transition : 0.234603;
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
            "0.0125, -0.06875", \
            "0.139063, 0.06875" \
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
            "-0.00625, 0.078125", \
            "-0.132812, -0.0609375" \
          );
        }
      }
      internal_power () {
        when : "!CLK&SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.000466365, 0.00123474, 0.00728242");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0222902, 0.0300127, 0.0581718");
        }
      }
      internal_power () {
        when : "!CLK&!SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00145706, -0.00148345, -0.00096788");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00449736, 0.00495881, 0.00549337");
        }
      }
      internal_power () {
        when : "CLK&SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00144974, -0.0014839, -0.0009621");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00450394, 0.00497057, 0.00549668");
        }
      }
      internal_power () {
        when : "CLK&!SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00145282, -0.00148406, -0.000967924");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00449406, 0.00496025, 0.00549335");
        }
      }
    }
    pin (SET_B) {
      direction : "input";
      nextstate_type : "preset";
      capacitance : 0.00230052;
      rise_capacitance : 0.00230052;
      fall_capacitance : 0.00229953;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.382617, 0.422168", \
            "0.488086, 0.529102" \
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
            "-0.379883, -0.419727", \
            "-0.487793, -0.527637" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.36141, 0.5");
        }
      }
      internal_power () {
        when : "!CLK&IQ1&IQ2&IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0382408, 0.0380962, 0.0380505");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0580663, 0.0579949, 0.0582144");
        }
      }
      internal_power () {
        when : "CLK&IQ1&IQ2&IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.000254127, -0.00038471, -0.000326801");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0137701, 0.0137693, 0.0139495");
        }
      }
      internal_power () {
        when : "!(IQ1&IQ2&IQ3)";
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ3";
      max_capacitance : 0.0646108;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.238467, 0.264567, 0.333867, 0.664967", \
            "0.274633, 0.300733, 0.371333, 0.702433", \
            "0.400633, 0.426733, 0.497633, 0.828733" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0317, 0.0549, 0.1376, 0.608", \
            "0.0317, 0.0549, 0.1377, 0.608", \
            "0.0317, 0.0548, 0.1378, 0.608" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.192567, 0.218967, 0.282967, 0.557167", \
            "0.228633, 0.255033, 0.320233, 0.594433", \
            "0.353433, 0.379733, 0.445133, 0.719433" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0307, 0.0524, 0.1173, 0.4725", \
            "0.0307, 0.0524, 0.1172, 0.4725", \
            "0.031, 0.0526, 0.1173, 0.4725" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.44727, 0.47294, 0.53832, 0.8688", \
            "0.48186, 0.50753, 0.5742, 0.9047", \
            "0.602, 0.62768, 0.69483, 1.0253" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.03732, 0.05574, 0.13557, 0.6073", \
            "0.03733, 0.05574, 0.13554, 0.6072", \
            "0.03741, 0.0558, 0.13561, 0.6073" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0318641, 0.0319178, 0.0319921, 0.03216", \
            "0.0317291, 0.0317828, 0.0319553, 0.0321216", \
            "0.0318889, 0.0319452, 0.0321004, 0.0322656" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0306511, 0.0307759, 0.0308988, 0.0310193", \
            "0.030494, 0.0306185, 0.0308284, 0.0309496", \
            "0.0304458, 0.0305546, 0.0307412, 0.0308782" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.23543, 0.235396, 0.235057, 0.235206", \
            "0.235214, 0.235162, 0.23494, 0.235088", \
            "0.235866, 0.235811, 0.235628, 0.23578" \
          );
        }
      }
    }
  }
}
