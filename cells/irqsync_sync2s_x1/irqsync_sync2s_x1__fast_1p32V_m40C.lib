library (irqsync_sync2s_x1__fast_1p32V_m40C) {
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
     edges that switch no output (its when), its fall_power every falling edge.
     Async arcs (clear / preset): the worse of CLK high and CLK low. */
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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.005, 0.02");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.005, 0.02");
  }
  power_lut_template (passive_power_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.4");
  }
  lu_table_template (constraint_1x1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05");
    index_2 ("0.05");
  }
  cell (irqsync_sync2s_x1) {
    area : 79.8336;
    cell_leakage_power : 1142.03;
    leakage_power () {
      value : 1313.02;
      when : "!CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 1266.93;
      when : "!CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 1277.24;
      when : "!CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 1200.97;
      when : "!CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 1187.53;
      when : "!CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 1165.18;
      when : "!CLK&D&Q&SET_B";
    }
    leakage_power () {
      value : 1030.79;
      when : "CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 1205.54;
      when : "CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 990.077;
      when : "CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 990.83;
      when : "CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 1126.15;
      when : "CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 950.116;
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
      capacitance : 0.00306021;
      rise_capacitance : 0.0030593;
      fall_capacitance : 0.00306021;
      internal_power () {
        when : "!SET_B|(!((IQ1)^(IQ2)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0189263, 0.0188318, 0.0200423");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.025114, 0.0250527, 0.0259718");
        }
      }
      internal_power () {
        when : "!(!SET_B|(!((IQ1)^(IQ2))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.025114, 0.0250527, 0.0259718");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0520895;
      rise_capacitance : 0.0520895;
      fall_capacitance : 0.0426782;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.0046875" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.015625" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.0140625" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.0109375" \
          );
        }
      }
    }
    pin (SET_B) {
      direction : "input";
      nextstate_type : "preset";
      capacitance : 0.0024073;
      rise_capacitance : 0.0023929;
      fall_capacitance : 0.0024073;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.208301" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.207227" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ2";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.1355, 0.15335, 0.19947", \
            "0.17044, 0.1881, 0.23429", \
            "0.2581, 0.2759, 0.322" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0242, 0.03908, 0.09033", \
            "0.02403, 0.03848, 0.09059", \
            "0.0241, 0.039, 0.0903" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.11608, 0.13394, 0.17787", \
            "0.15073, 0.16847, 0.21238", \
            "0.2384, 0.2565, 0.3008" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02322, 0.0375, 0.08034", \
            "0.02322, 0.03709, 0.08064", \
            "0.0243, 0.0385, 0.0808" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.26167, 0.28017, 0.32486", \
            "0.29461, 0.31319, 0.3579", \
            "0.37895, 0.39732, 0.44201" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0307, 0.04163, 0.08957", \
            "0.02999, 0.04208, 0.08948", \
            "0.03047, 0.04176, 0.08946" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0322448, 0.0322785, 0.0323912", \
            "0.0322575, 0.0322704, 0.0323887", \
            "0.0337389, 0.0337641, 0.0337965" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0308888, 0.0311029, 0.0312464", \
            "0.0307886, 0.0309258, 0.0311364", \
            "0.0320631, 0.0321301, 0.0322583" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.186141, 0.185999, 0.185831", \
            "0.186226, 0.18594, 0.185876", \
            "0.190732, 0.190455, 0.190333" \
          );
        }
      }
    }
  }
}
