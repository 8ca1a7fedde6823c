library (irqsync_rstsync3_l__slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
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
  cell (irqsync_rstsync3_l) {
    area : 110.678;
    cell_leakage_power : 5291.71;
    leakage_power () {
      value : 5016.5;
      when : "!CLK&!RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 5483.11;
      when : "!CLK&RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 5499.88;
      when : "!CLK&RST_B&RST_SYNC_B";
    }
    leakage_power () {
      value : 4858.35;
      when : "CLK&!RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 5574.56;
      when : "CLK&RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 5317.88;
      when : "CLK&RST_B&RST_SYNC_B";
    }
    ff (IQ1, IQN1) {
      next_state : "1";
      clocked_on : "CLK";
      clear : "!RST_B";
    }
    ff (IQ2, IQN2) {
      next_state : "IQ1";
      clocked_on : "CLK";
      clear : "!RST_B";
    }
    ff (IQ3, IQN3) {
      next_state : "IQ2";
      clocked_on : "CLK";
      clear : "!RST_B";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0028001;
      rise_capacitance : 0.0028001;
      fall_capacitance : 0.00275169;
      internal_power () {
        when : "!RST_B|(!((IQ2)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0166208, 0.0165707, 0.0164748");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0199498, 0.0199837, 0.019911");
        }
      }
      internal_power () {
        when : "!(!RST_B|(!((IQ2)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0199498, 0.0199837, 0.019911");
        }
      }
    }
    pin (RST_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00217131;
      rise_capacitance : 0.00217085;
      fall_capacitance : 0.00217131;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.694629" \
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
            "-0.691992" \
          );
        }
      }
    }
    pin (RST_SYNC_B) {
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
            "0.37992, 0.4209, 0.53001", \
            "0.4184, 0.45938, 0.56849", \
            "0.5597, 0.6007, 0.7098" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.05148, 0.08669, 0.21254", \
            "0.0515, 0.08668, 0.21255", \
            "0.0515, 0.0866, 0.2125" \
          );
        }
      }
      timing () {
        related_pin : "RST_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.79529, 0.83973, 0.94716", \
            "0.83281, 0.87726, 0.98469", \
            "0.97023, 1.01465, 1.12209" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.05629, 0.09008, 0.19337", \
            "0.05641, 0.09015, 0.19338", \
            "0.05634, 0.09006, 0.19335" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0251119, 0.0251586, 0.0252534", \
            "0.0250589, 0.0251055, 0.0252002", \
            "0.0249965, 0.0250478, 0.0251433" \
          );
        }
      }
      internal_power () {
        related_pin : "RST_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.183051, 0.183104, 0.183233", \
            "0.183004, 0.183057, 0.183184", \
            "0.182859, 0.182912, 0.183036" \
          );
        }
      }
    }
  }
}
