library (irqsync_sync2s_x2__fast_1p32V_m40C) {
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
  cell (irqsync_sync2s_x2) {
    /* setup/hold/recovery/removal measured on irqsync_sync2s_x1: same stage 1 */
    area : 81.648;
    cell_leakage_power : 1206.16;
    leakage_power () {
      value : 1408.82;
      when : "!CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 1315.22;
      when : "!CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 1325.53;
      when : "!CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 1296.75;
      when : "!CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 1235.83;
      when : "!CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 1213.47;
      when : "!CLK&D&Q&SET_B";
    }
    leakage_power () {
      value : 1126.59;
      when : "CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 1253.84;
      when : "CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 1038.37;
      when : "CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 1086.64;
      when : "CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 1174.44;
      when : "CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 998.417;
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
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00307598;
      rise_capacitance : 0.00306473;
      fall_capacitance : 0.00307598;
      max_transition : 0.4;
      minimum_period () {
        constraint : 0.394531;
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.101318, 0.5");
        }
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.200928, 0.5");
        }
      }
      internal_power () {
        when : "!SET_B|(!((IQ1)^(IQ2)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0184078, 0.0183482, 0.0191917");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0249519, 0.0248895, 0.0260948");
        }
      }
      internal_power () {
        when : "!(!SET_B|(!((IQ1)^(IQ2))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0752263, 0.075192, 0.0788387");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0520733;
      rise_capacitance : 0.0520733;
      fall_capacitance : 0.0426674;
      max_transition : 0.19237;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.0046875, -0.0765625", \
            "0.11875, 0.0640625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.015625, -0.0390625", \
            "0.128125, 0.0890625" \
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
            "0.0140625, 0.0859375", \
            "-0.109375, -0.05625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.0109375, 0.0453125", \
            "-0.123438, -0.084375" \
          );
        }
      }
      internal_power () {
        when : "!CLK&SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.000561295, 0.00296197, 0.0175572");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0289113, 0.0435985, 0.0949116");
        }
      }
      internal_power () {
        when : "!CLK&!SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00201119, -0.00161432, 0.000412224");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00557387, 0.0063983, 0.00850038");
        }
      }
      internal_power () {
        when : "CLK&SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00198295, -0.00161744, 0.000415118");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00557956, 0.0064, 0.00850429");
        }
      }
      internal_power () {
        when : "CLK&!SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00200215, -0.00161412, 0.00041198");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00556649, 0.00639883, 0.00850021");
        }
      }
    }
    pin (SET_B) {
      direction : "input";
      nextstate_type : "preset";
      capacitance : 0.00238756;
      rise_capacitance : 0.00237559;
      fall_capacitance : 0.00238756;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.208301, 0.256641", \
            "0.284473, 0.331348" \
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
            "-0.207227, -0.255371", \
            "-0.283594, -0.330078" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.213102, 0.5");
        }
      }
      internal_power () {
        when : "!CLK&IQ1&IQ2";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0393083, 0.0391254, 0.0399186");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0571951, 0.0572829, 0.0592992");
        }
      }
      internal_power () {
        when : "CLK&IQ1&IQ2";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.000472864, -0.000552215, 0.000333124");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0126416, 0.0128643, 0.0140168");
        }
      }
      internal_power () {
        when : "!(IQ1&IQ2)";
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
            "0.14241, 0.15414, 0.18372, 0.29504", \
            "0.17613, 0.18787, 0.2185, 0.32983", \
            "0.2643, 0.276, 0.3067, 0.418" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02241, 0.0315, 0.06052, 0.20352", \
            "0.02241, 0.03149, 0.06024, 0.20353", \
            "0.0223, 0.0314, 0.0601, 0.2036" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.131, 0.1433, 0.17292, 0.27489", \
            "0.16434, 0.17663, 0.20736, 0.30931", \
            "0.2531, 0.2655, 0.2964, 0.3985" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02448, 0.03352, 0.05947, 0.17442", \
            "0.02448, 0.03351, 0.05929, 0.17449", \
            "0.0252, 0.0341, 0.06, 0.1746" \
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
            "0.27689, 0.28824, 0.31388, 0.42232", \
            "0.30887, 0.32022, 0.34694, 0.45539", \
            "0.39215, 0.40352, 0.43107, 0.53944" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02646, 0.03341, 0.05968, 0.20146", \
            "0.02645, 0.03341, 0.05945, 0.20144", \
            "0.02679, 0.03367, 0.05955, 0.2015" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0360422, 0.0359147, 0.0360559, 0.0364175", \
            "0.0359243, 0.0357975, 0.0360397, 0.0364241", \
            "0.0373849, 0.0372614, 0.037471, 0.03788" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0348993, 0.0346801, 0.034899, 0.0352833", \
            "0.034679, 0.0344594, 0.0347303, 0.0351026", \
            "0.0359124, 0.0356355, 0.0358309, 0.0362249" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.192981, 0.192593, 0.191458, 0.191425", \
            "0.192733, 0.192315, 0.191479, 0.191463", \
            "0.197084, 0.196658, 0.196089, 0.195962" \
          );
        }
      }
    }
  }
}
