/* irqsync__typ_1p20V_25C: merged by irqsync.views.merge from cells/<cell>/<cell>__typ_1p20V_25C.lib */
library (irqsync__typ_1p20V_25C) {
  comment : "irqsync-macro: characterised with ngspice on Magic RC extractions by python -m irqsync.char, then python -m irqsync.views.liberty";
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
  default_operating_conditions : typ_1p20V_25C;
  default_max_transition : 0.4;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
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
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.3");
    index_2 ("0.05, 0.3");
  }
  cell (irqsync_dff_x1) {
    area : 38.1024;
    cell_leakage_power : 267.42;
    leakage_power () {
      value : 275.399;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 259.44;
      when : "CLK&D";
    }
    ff (IQ1, IQN1) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00210565;
      internal_power () {
        rise_power (scalar) { values ("0.0071984"); }
        fall_power (scalar) { values ("0.00985416"); }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.00573408;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0046875, -0.0796875", \
            "0.139844, 0.0703125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0351563, -0.01875", \
            "0.163281, 0.109375" \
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
            "-0.0179687, 0.0351562", \
            "-0.1375, -0.0929688" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.046875, 0.124219", \
            "-0.0421875, -0.0132812" \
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
            "0.18168, 0.20761, 0.27749", \
            "0.21772, 0.24365, 0.31352", \
            "0.31846, 0.34437, 0.41424" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0315, 0.05459, 0.13711", \
            "0.03148, 0.05455, 0.13711", \
            "0.03131, 0.05454, 0.13709" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.15041, 0.17738, 0.24307", \
            "0.18598, 0.21291, 0.27858", \
            "0.28657, 0.31343, 0.37916" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03141, 0.05336, 0.11748", \
            "0.03134, 0.05335, 0.11746", \
            "0.03176, 0.05354, 0.11758" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0178322, 0.017895, 0.0180246", \
            "0.0176935, 0.0177563, 0.0178861", \
            "0.0183682, 0.0184367, 0.0185632" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0168132, 0.0169585, 0.0171376", \
            "0.0165994, 0.0167425, 0.0169217", \
            "0.0171437, 0.017272, 0.0174552" \
          );
        }
      }
    }
  }
  cell (irqsync_fill_1) {
    area : 1.8144;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (irqsync_fill_2) {
    area : 3.6288;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (irqsync_fill_4) {
    area : 7.2576;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (irqsync_fill_8) {
    area : 14.5152;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (irqsync_tap) {
    area : 3.6288;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
  cell (irqsync_tiehi) {
    area : 5.4432;
    cell_leakage_power : 9.85665;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (irqsync_tielo) {
    area : 5.4432;
    cell_leakage_power : 16.8313;
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
}
