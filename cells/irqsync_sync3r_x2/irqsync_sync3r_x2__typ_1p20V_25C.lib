library (irqsync_sync3r_x2__typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
  cell (irqsync_sync3r_x2) {
    /* setup/hold/recovery/removal measured on irqsync_sync3r_x1: same stage 1 */
    area : 108.864;
    cell_leakage_power : 961.875;
    leakage_power () {
      value : 902.459;
      when : "!CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1034.71;
      when : "!CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 976.265;
      when : "!CLK&!D&Q&RESET_B";
    }
    leakage_power () {
      value : 966.015;
      when : "!CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1027.47;
      when : "!CLK&D&!Q&RESET_B";
    }
    leakage_power () {
      value : 969.027;
      when : "!CLK&D&Q&RESET_B";
    }
    leakage_power () {
      value : 860.01;
      when : "CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 999.909;
      when : "CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 953.388;
      when : "CLK&!D&Q&RESET_B";
    }
    leakage_power () {
      value : 923.588;
      when : "CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 988.084;
      when : "CLK&D&!Q&RESET_B";
    }
    leakage_power () {
      value : 941.568;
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
    ff (IQ3, IQN3) {
      next_state : "IQ2";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00290855;
      rise_capacitance : 0.00290855;
      fall_capacitance : 0.00290617;
      internal_power () {
        when : "!RESET_B|(!((IQ2)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.020924, 0.0208721, 0.0208788");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0254725, 0.0254309, 0.0254155");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ2)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0254725, 0.0254309, 0.0254155");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429388;
      rise_capacitance : 0.0429388;
      fall_capacitance : 0.0346848;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.025" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.0109375" \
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
            "0.0390625" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.0046875" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00225545;
      rise_capacitance : 0.00225498;
      fall_capacitance : 0.00225545;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.40166" \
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
            "-0.401465" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ3";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.246267, 0.264067, 0.308267", \
            "0.283733, 0.301633, 0.345733", \
            "0.410233, 0.428033, 0.472133" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0355, 0.0479, 0.0889", \
            "0.0354, 0.0481, 0.0888", \
            "0.0352, 0.0482, 0.0885" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.212367, 0.231167, 0.276767", \
            "0.249633, 0.268433, 0.314033", \
            "0.374833, 0.393533, 0.439033" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0371, 0.0506, 0.0867", \
            "0.037, 0.0507, 0.0867", \
            "0.0374, 0.0503, 0.0868" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.49225, 0.51165, 0.55774", \
            "0.52813, 0.54751, 0.59362", \
            "0.65003, 0.66943, 0.71554" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0402, 0.05339, 0.08864", \
            "0.04035, 0.05335, 0.08868", \
            "0.04023, 0.05341, 0.08863" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.034439, 0.0344365, 0.0345553", \
            "0.0344041, 0.0343996, 0.0345203", \
            "0.03455, 0.0345466, 0.0346871" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0332746, 0.0332953, 0.0335717", \
            "0.0331996, 0.0332207, 0.0334988", \
            "0.0331367, 0.0331519, 0.0334004" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.213313, 0.213248, 0.213379", \
            "0.213208, 0.213142, 0.213274", \
            "0.213868, 0.213796, 0.213946" \
          );
        }
      }
    }
  }
}
