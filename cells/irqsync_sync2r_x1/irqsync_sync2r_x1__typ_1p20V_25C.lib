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
  cell (irqsync_sync2r_x1) {
    area : 76.2048;
    cell_leakage_power : 648.87;
    leakage_power () {
      value : 605.248;
      when : "!CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 702.753;
      when : "!CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 673.344;
      when : "!CLK&!D&Q&RESET_B";
    }
    leakage_power () {
      value : 668.803;
      when : "!CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 695.619;
      when : "!CLK&D&!Q&RESET_B";
    }
    leakage_power () {
      value : 666.205;
      when : "!CLK&D&Q&RESET_B";
    }
    leakage_power () {
      value : 562.814;
      when : "CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 660.974;
      when : "CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 643.492;
      when : "CLK&!D&Q&RESET_B";
    }
    leakage_power () {
      value : 626.368;
      when : "CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 649.152;
      when : "CLK&D&!Q&RESET_B";
    }
    leakage_power () {
      value : 631.665;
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
      capacitance : 0.00293541;
      rise_capacitance : 0.00293409;
      fall_capacitance : 0.00293541;
      internal_power () {
        when : "!RESET_B|(!((IQ1)^(IQ2)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0152938, 0.0152464, 0.0153217");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0198185, 0.0197967, 0.0198103");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ1)^(IQ2))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0198185, 0.0197967, 0.0198103");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429802;
      rise_capacitance : 0.0429802;
      fall_capacitance : 0.0347016;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.0078125" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.01875" \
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
            "-0.0125" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00227718;
      rise_capacitance : 0.00227022;
      fall_capacitance : 0.00227718;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.316699" \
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
            "-0.315137" \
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
            "0.20042, 0.22635, 0.29618", \
            "0.23792, 0.26389, 0.33372", \
            "0.3554, 0.3814, 0.4512" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03299, 0.05549, 0.13735", \
            "0.03301, 0.05557, 0.1373", \
            "0.0325, 0.0554, 0.1372" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.17268, 0.19975, 0.26569", \
            "0.20993, 0.23694, 0.30289", \
            "0.3269, 0.3538, 0.4199" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03295, 0.05462, 0.11816", \
            "0.03308, 0.05458, 0.11818", \
            "0.033, 0.0549, 0.1183" \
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
            "0.41964, 0.44767, 0.51428", \
            "0.45548, 0.48353, 0.55014", \
            "0.56963, 0.59764, 0.66421" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03668, 0.05741, 0.11915", \
            "0.03679, 0.05738, 0.11912", \
            "0.03645, 0.05719, 0.11915" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.025715, 0.025775, 0.0258983", \
            "0.0256814, 0.0257425, 0.0258665", \
            "0.0258746, 0.0259594, 0.0260959" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.024855, 0.0249736, 0.0251477", \
            "0.0247652, 0.024886, 0.0250622", \
            "0.0247608, 0.0248964, 0.0250721" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.130146, 0.130196, 0.130355", \
            "0.130049, 0.130097, 0.130255", \
            "0.13069, 0.13075, 0.130914" \
          );
        }
      }
    }
  }
}
