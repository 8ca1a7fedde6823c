library (irqsync_dff_x2__fast_1p32V_m40C) {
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
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.3");
    index_2 ("0.05, 0.3");
  }
  cell (irqsync_dff_x2) {
    /* setup/hold/recovery/removal measured on irqsync_dff_x1: same stage 1 */
    area : 39.9168;
    cell_leakage_power : 596.294;
    leakage_power () {
      value : 741.376;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 678.991;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 656.823;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 550.515;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 569.471;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 541.769;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 569.003;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 462.402;
      when : "CLK&D&Q";
    }
    ff (IQ1, IQN1) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00367141;
      rise_capacitance : 0.00367141;
      fall_capacitance : 0.00365923;
      internal_power () {
        when : "!((D)^(IQ1))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00936315, 0.00932938, 0.0113375");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0149031, 0.015038, 0.0173023");
        }
      }
      internal_power () {
        when : "!(!((D)^(IQ1)))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0149031, 0.015038, 0.0173023");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.051442;
      rise_capacitance : 0.051442;
      fall_capacitance : 0.0421414;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0203125, -0.021875", \
            "0.1375, 0.1125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0359375, 0.0109375", \
            "0.15, 0.132812" \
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
            "0.01875, 0.05625", \
            "-0.0453125, -0.08125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.021875, 0", \
            "-0.128125, -0.121875" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ1";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.104243, 0.115443, 0.143783", \
            "0.133087, 0.144267, 0.172677", \
            "0.184127, 0.195247, 0.223607" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02357, 0.03168, 0.0583", \
            "0.02393, 0.03143, 0.05852", \
            "0.0238, 0.03176, 0.05868" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0960333, 0.107793, 0.136843", \
            "0.124817, 0.136647, 0.165697", \
            "0.176067, 0.187767, 0.216777" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02537, 0.03345, 0.05715", \
            "0.02496, 0.03318, 0.05729", \
            "0.0255, 0.03363, 0.0577" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.024969, 0.0248082, 0.0250577", \
            "0.0249838, 0.024785, 0.0251529", \
            "0.0272616, 0.0270522, 0.0273806" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0244146, 0.0242384, 0.024531", \
            "0.024208, 0.0240339, 0.0243036", \
            "0.0261893, 0.0259806, 0.026244" \
          );
        }
      }
    }
  }
}
