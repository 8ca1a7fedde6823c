library (irqsync_sync3s_x2__typ_1p20V_25C) {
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
  cell (irqsync_sync3s_x2) {
    /* setup/hold/recovery/removal measured on irqsync_sync3s_x1: same stage 1 */
    area : 112.493;
    cell_leakage_power : 951.691;
    leakage_power () {
      value : 1046.52;
      when : "!CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 944.273;
      when : "!CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 988.076;
      when : "!CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 1021.62;
      when : "!CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 857.057;
      when : "!CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 963.184;
      when : "!CLK&D&Q&SET_B";
    }
    leakage_power () {
      value : 1011.71;
      when : "CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 901.837;
      when : "CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 941.656;
      when : "CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 999.895;
      when : "CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 814.626;
      when : "CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 929.832;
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
      capacitance : 0.00293316;
      rise_capacitance : 0.00293316;
      fall_capacitance : 0.00293062;
      internal_power () {
        when : "!SET_B|(!((IQ2)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0210244, 0.0209722, 0.0209773");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0255324, 0.0254908, 0.0254747");
        }
      }
      internal_power () {
        when : "!(!SET_B|(!((IQ2)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0255324, 0.0254908, 0.0254747");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429383;
      rise_capacitance : 0.0429383;
      fall_capacitance : 0.0346293;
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
            "0.0125" \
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
            "-0.00625" \
          );
        }
      }
    }
    pin (SET_B) {
      direction : "input";
      nextstate_type : "preset";
      capacitance : 0.0022716;
      rise_capacitance : 0.00227105;
      fall_capacitance : 0.0022716;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.382617" \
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
            "-0.379883" \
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
            "0.246767, 0.264567, 0.308767", \
            "0.284233, 0.302133, 0.346233", \
            "0.410733, 0.428533, 0.472733" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0354, 0.0479, 0.089", \
            "0.0356, 0.0481, 0.089", \
            "0.0352, 0.0483, 0.0887" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.212367, 0.231167, 0.276767", \
            "0.249633, 0.268433, 0.314033", \
            "0.374933, 0.393633, 0.439133" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0371, 0.0507, 0.0867", \
            "0.037, 0.0507, 0.0868", \
            "0.0374, 0.0503, 0.087" \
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
            "0.46042, 0.47759, 0.51901", \
            "0.49625, 0.51346, 0.55489", \
            "0.61687, 0.63406, 0.67549" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03909, 0.04885, 0.08592", \
            "0.03915, 0.04901, 0.08586", \
            "0.03851, 0.04919, 0.08594" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.034555, 0.0345533, 0.0346711", \
            "0.0345199, 0.0345162, 0.0346357", \
            "0.0346636, 0.0346602, 0.0347981" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0333745, 0.0333964, 0.0336733", \
            "0.0332989, 0.0333211, 0.0335996", \
            "0.0332356, 0.0332518, 0.0335008" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.239142, 0.239017, 0.238914", \
            "0.239028, 0.238902, 0.238799", \
            "0.239747, 0.239614, 0.239536" \
          );
        }
      }
    }
  }
}
