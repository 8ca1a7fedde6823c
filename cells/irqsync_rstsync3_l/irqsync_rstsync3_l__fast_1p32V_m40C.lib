library (irqsync_rstsync3_l__fast_1p32V_m40C) {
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
  cell (irqsync_rstsync3_l) {
    area : 110.678;
    cell_leakage_power : 1747.94;
    leakage_power () {
      value : 1863.01;
      when : "!CLK&!RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 1928.56;
      when : "!CLK&RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 1887.84;
      when : "!CLK&RST_B&RST_SYNC_B";
    }
    leakage_power () {
      value : 1801.63;
      when : "CLK&!RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 1536.34;
      when : "CLK&RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 1470.27;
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
      capacitance : 0.00309105;
      rise_capacitance : 0.00309105;
      fall_capacitance : 0.00308539;
      internal_power () {
        when : "!RST_B|(!((IQ2)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0255225, 0.0255999, 0.0264982");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0325339, 0.0324216, 0.033188");
        }
      }
      internal_power () {
        when : "!(!RST_B|(!((IQ2)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0325339, 0.0324216, 0.033188");
        }
      }
    }
    pin (RST_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00237244;
      rise_capacitance : 0.00236664;
      fall_capacitance : 0.00237244;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.303516" \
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
            "-0.301855" \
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
            "0.15964, 0.17756, 0.22385", \
            "0.19476, 0.21285, 0.25909", \
            "0.2935, 0.3114, 0.3575" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02511, 0.0393, 0.09071", \
            "0.02493, 0.03973, 0.09044", \
            "0.0249, 0.039, 0.0905" \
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
            "0.31615, 0.33488, 0.3793", \
            "0.35002, 0.36869, 0.41307", \
            "0.44772, 0.46635, 0.51078" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02603, 0.0397, 0.08125", \
            "0.02645, 0.03944, 0.08148", \
            "0.02632, 0.0397, 0.08149" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0393397, 0.0393141, 0.0394023", \
            "0.0394354, 0.0393818, 0.0394753", \
            "0.0407406, 0.0407109, 0.0407957" \
          );
        }
      }
      internal_power () {
        related_pin : "RST_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.275191, 0.275332, 0.275282", \
            "0.275456, 0.275575, 0.275522", \
            "0.28131, 0.281264, 0.281354" \
          );
        }
      }
    }
  }
}
