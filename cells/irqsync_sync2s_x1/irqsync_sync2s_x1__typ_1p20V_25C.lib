library (irqsync_sync2s_x1__typ_1p20V_25C) {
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
  cell (irqsync_sync2s_x1) {
    area : 79.8336;
    cell_leakage_power : 648.394;
    leakage_power () {
      value : 714.523;
      when : "!CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 676.274;
      when : "!CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 685.115;
      when : "!CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 689.726;
      when : "!CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 589.058;
      when : "!CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 660.314;
      when : "!CLK&D&Q&SET_B";
    }
    leakage_power () {
      value : 672.739;
      when : "CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 633.836;
      when : "CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 631.713;
      when : "CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 660.915;
      when : "CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 546.623;
      when : "CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 619.889;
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
      capacitance : 0.00290903;
      rise_capacitance : 0.00290772;
      fall_capacitance : 0.00290903;
      internal_power () {
        when : "!SET_B|(!((IQ1)^(IQ2)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0153612, 0.015314, 0.0153884");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0198426, 0.0198208, 0.0198338");
        }
      }
      internal_power () {
        when : "!(!SET_B|(!((IQ1)^(IQ2))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0198426, 0.0198208, 0.0198338");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429544;
      rise_capacitance : 0.0429544;
      fall_capacitance : 0.0346212;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.009375" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.0203125" \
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
            "0.021875" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.0140625" \
          );
        }
      }
    }
    pin (SET_B) {
      direction : "input";
      nextstate_type : "preset";
      capacitance : 0.00229802;
      rise_capacitance : 0.00229148;
      fall_capacitance : 0.00229802;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.309375" \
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
            "-0.306836" \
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
            "0.20067, 0.22663, 0.29656", \
            "0.23819, 0.26417, 0.3341", \
            "0.3557, 0.3817, 0.4516" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03302, 0.05557, 0.13751", \
            "0.03306, 0.05566, 0.13747", \
            "0.0325, 0.0555, 0.1374" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.17256, 0.1996, 0.26564", \
            "0.20981, 0.2368, 0.30285", \
            "0.3268, 0.3537, 0.4199" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03294, 0.05465, 0.11834", \
            "0.03307, 0.05461, 0.11836", \
            "0.033, 0.0549, 0.1184" \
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
            "0.3894, 0.41583, 0.4835", \
            "0.42524, 0.4517, 0.51935", \
            "0.537, 0.56341, 0.6311" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03964, 0.05751, 0.13554", \
            "0.03951, 0.05753, 0.13556", \
            "0.03939, 0.05798, 0.13552" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0257934, 0.025853, 0.025976", \
            "0.0257596, 0.0258203, 0.025944", \
            "0.0259498, 0.0260346, 0.0261712" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0249226, 0.0250414, 0.0252155", \
            "0.0248324, 0.0249536, 0.0251298", \
            "0.0248291, 0.0249647, 0.02514" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.146489, 0.146431, 0.146453", \
            "0.146387, 0.146329, 0.146351", \
            "0.147163, 0.147112, 0.147133" \
          );
        }
      }
    }
  }
}
