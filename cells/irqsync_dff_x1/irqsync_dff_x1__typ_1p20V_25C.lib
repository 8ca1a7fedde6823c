library (irqsync_dff_x1__typ_1p20V_25C) {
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
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.3");
    index_2 ("0.05, 0.3");
  }
  cell (irqsync_dff_x1) {
    area : 38.1024;
    cell_leakage_power : 318.624;
    leakage_power () {
      value : 323.065;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 339.392;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 347.202;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 289.461;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 278.546;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 358.214;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 342.107;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 271.001;
      when : "CLK&D&Q";
    }
    ff (IQ1, IQN1) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00350534;
      rise_capacitance : 0.00350534;
      fall_capacitance : 0.00350505;
      internal_power () {
        when : "!((D)^(IQ1))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00779019, 0.00739312, 0.00784328");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0119973, 0.0118165, 0.012301");
        }
      }
      internal_power () {
        when : "!(!((D)^(IQ1)))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0119973, 0.0118165, 0.012301");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0424156;
      rise_capacitance : 0.0424156;
      fall_capacitance : 0.0341785;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.025, -0.0375", \
            "0.157813, 0.107813" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.046875, 0.009375", \
            "0.178125, 0.140625" \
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
            "0.028125, 0.0859375", \
            "-0.046875, -0.0453125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.025, 0.0078125", \
            "-0.145313, -0.121875" \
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
            "0.144093, 0.168323, 0.236723", \
            "0.178757, 0.202977, 0.271347", \
            "0.254737, 0.278957, 0.347277" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03029, 0.05317, 0.13654", \
            "0.03119, 0.05299, 0.13646", \
            "0.0308, 0.05314, 0.13652" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.122423, 0.147883, 0.211523", \
            "0.156267, 0.181657, 0.245297", \
            "0.232177, 0.257427, 0.321167" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03089, 0.05189, 0.11598", \
            "0.03113, 0.05167, 0.11593", \
            "0.03163, 0.05187, 0.11601" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0170387, 0.0171175, 0.0172612", \
            "0.0166992, 0.0167838, 0.0169246", \
            "0.0173635, 0.0174527, 0.0175453" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0167383, 0.0169114, 0.0170795", \
            "0.0162932, 0.0164358, 0.0165922", \
            "0.0165942, 0.0167357, 0.0169094" \
          );
        }
      }
    }
  }
}
