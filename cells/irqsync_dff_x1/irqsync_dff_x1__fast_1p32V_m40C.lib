library (irqsync_dff_x1__fast_1p32V_m40C) {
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
  cell (irqsync_dff_x1) {
    area : 38.1024;
    cell_leakage_power : 527.71;
    leakage_power () {
      value : 649.059;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 634.248;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 564.398;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 505.663;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 477.16;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 496.951;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 476.647;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 417.554;
      when : "CLK&D&Q";
    }
    ff (IQ1, IQN1) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00368289;
      rise_capacitance : 0.00368289;
      fall_capacitance : 0.00367122;
      internal_power () {
        when : "!((D)^(IQ1))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00935249, 0.00933057, 0.0113409");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0148675, 0.0150299, 0.0172919");
        }
      }
      internal_power () {
        when : "!(!((D)^(IQ1)))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0148675, 0.0150299, 0.0172919");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0514538;
      rise_capacitance : 0.0514538;
      fall_capacitance : 0.0421536;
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
            "0.0977333, 0.114203, 0.159103", \
            "0.126367, 0.143077, 0.187917", \
            "0.176837, 0.193527, 0.238347" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0227, 0.03693, 0.08954", \
            "0.0225, 0.03714, 0.08935", \
            "0.02317, 0.03696, 0.08959" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0822833, 0.0991033, 0.141383", \
            "0.111427, 0.128017, 0.170307", \
            "0.161617, 0.178377, 0.220897" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02183, 0.0352, 0.07892", \
            "0.02173, 0.03515, 0.0789", \
            "0.02224, 0.03613, 0.07903" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0212259, 0.0212422, 0.021362", \
            "0.0211766, 0.0212016, 0.0214818", \
            "0.0234815, 0.0235113, 0.0237156" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.020568, 0.0207519, 0.0209217", \
            "0.020404, 0.0205803, 0.0206943", \
            "0.022351, 0.0225263, 0.0226521" \
          );
        }
      }
    }
  }
}
