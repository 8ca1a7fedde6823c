library (irqsync_dff_x2__typ_1p20V_25C) {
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
  cell (irqsync_dff_x2) {
    /* setup/hold/recovery/removal measured on irqsync_dff_x1: same stage 1 */
    area : 39.9168;
    cell_leakage_power : 355.609;
    leakage_power () {
      value : 374.629;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 361.908;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 398.666;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 311.896;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 330.087;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 380.659;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 393.618;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 293.41;
      when : "CLK&D&Q";
    }
    ff (IQ1, IQN1) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00349307;
      rise_capacitance : 0.00349232;
      fall_capacitance : 0.00349307;
      internal_power () {
        when : "!((D)^(IQ1))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00778592, 0.00739496, 0.00784148");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0120106, 0.011828, 0.01231");
        }
      }
      internal_power () {
        when : "!(!((D)^(IQ1)))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0120106, 0.011828, 0.01231");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0424038;
      rise_capacitance : 0.0424038;
      fall_capacitance : 0.0341668;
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
            "0.153773, 0.170303, 0.212293", \
            "0.188547, 0.204967, 0.246987", \
            "0.264897, 0.281387, 0.323397" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03223, 0.0448, 0.08597", \
            "0.03275, 0.04472, 0.08607", \
            "0.03244, 0.0448, 0.0857" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.143883, 0.162163, 0.206073", \
            "0.177837, 0.196037, 0.239937", \
            "0.253947, 0.272117, 0.315917" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03699, 0.04925, 0.08451", \
            "0.03658, 0.04916, 0.08453", \
            "0.03664, 0.04952, 0.08445" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0198398, 0.0198934, 0.020082", \
            "0.0195082, 0.019549, 0.0197312", \
            "0.0200347, 0.0201614, 0.0202709" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0194446, 0.0195406, 0.0198817", \
            "0.0190211, 0.0191, 0.0194028", \
            "0.0193938, 0.0194568, 0.0197323" \
          );
        }
      }
    }
  }
}
