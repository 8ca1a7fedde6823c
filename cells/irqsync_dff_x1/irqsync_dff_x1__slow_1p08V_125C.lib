library (irqsync_dff_x1__slow_1p08V_125C) {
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
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.3");
    index_2 ("0.05, 0.3");
  }
  cell (irqsync_dff_x1) {
    area : 38.1024;
    cell_leakage_power : 1852.56;
    leakage_power () {
      value : 1579.3;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 1783.98;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 2042.49;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1822.83;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1523.99;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 2189.27;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 2068.91;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1809.66;
      when : "CLK&D&Q";
    }
    ff (IQ1, IQN1) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00335022;
      rise_capacitance : 0.00334956;
      fall_capacitance : 0.00335022;
      internal_power () {
        when : "!((D)^(IQ1))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00620323, 0.00605404, 0.00602914");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00949487, 0.00934837, 0.00937133");
        }
      }
      internal_power () {
        when : "!(!((D)^(IQ1)))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00949487, 0.00934837, 0.00937133");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0322028;
      rise_capacitance : 0.0322028;
      fall_capacitance : 0.0278262;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.034375, -0.053125", \
            "0.176563, 0.0953125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.06875, 0.0171875", \
            "0.209375, 0.151563" \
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
            "0.04375, 0.125", \
            "-0.0484375, -0.003125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.03125, 0.0171875", \
            "-0.160937, -0.114062" \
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
            "0.226993, 0.264683, 0.371583", \
            "0.264767, 0.302467, 0.409357", \
            "0.369397, 0.407077, 0.513957" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.04629, 0.08161, 0.21114", \
            "0.04627, 0.08167, 0.21116", \
            "0.04639, 0.08137, 0.21112" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.191323, 0.232003, 0.335493", \
            "0.228507, 0.269147, 0.372627", \
            "0.331657, 0.372037, 0.475617" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0484, 0.08232, 0.18897", \
            "0.04841, 0.08221, 0.18892", \
            "0.04825, 0.08238, 0.18899" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0135312, 0.0135969, 0.0137074", \
            "0.0133848, 0.0134515, 0.0135617", \
            "0.0134614, 0.0135311, 0.0136398" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0133703, 0.0135035, 0.0136302", \
            "0.013161, 0.0132961, 0.013426", \
            "0.0130377, 0.0131588, 0.0132939" \
          );
        }
      }
    }
  }
}
