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
  lu_table_template (constraint_1x1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05");
    index_2 ("0.05");
  }
  cell (irqsync_dff_x1) {
    area : 38.1024;
    cell_leakage_power : 267.433;
    leakage_power () {
      value : 275.414;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 259.452;
      when : "CLK&D";
    }
    ff (IQ1, IQN1) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00209438;
      internal_power () {
        rise_power (scalar) { values ("0.0071806"); }
        fall_power (scalar) { values ("0.0099527"); }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.00566636;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0046875, -0.0804687", \
            "0.139844, 0.0695313" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.034375, -0.0203125", \
            "0.164063, 0.109375" \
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
            "-0.0179687, 0.0367188", \
            "-0.139063, -0.0929688" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0476563, 0.125781", \
            "-0.04375, -0.0140625" \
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
            "0.18223, 0.20815, 0.27799", \
            "0.21919, 0.24511, 0.31495", \
            "0.320857, 0.346667, 0.416547" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03349, 0.05585, 0.13769", \
            "0.03353, 0.05589, 0.13767", \
            "0.0326, 0.05573, 0.13771" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.15083, 0.17758, 0.24321", \
            "0.18729, 0.21404, 0.27965", \
            "0.288727, 0.315447, 0.381107" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03297, 0.05429, 0.1181", \
            "0.03291, 0.05425, 0.11804", \
            "0.03315, 0.05426, 0.11815" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0178429, 0.0179002, 0.0180281", \
            "0.0177758, 0.0178333, 0.0179617", \
            "0.0321149, 0.032193, 0.0323196" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0167728, 0.0169139, 0.0170878", \
            "0.0166247, 0.016764, 0.01694", \
            "0.0458438, 0.0459876, 0.0461897" \
          );
        }
      }
    }
  }
  cell (irqsync_dff_x2) {
    
    area : 39.9168;
    cell_leakage_power : 307.266;
    leakage_power () {
      value : 329.763;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 284.769;
      when : "CLK&D";
    }
    ff (IQ1, IQN1) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00213871;
      internal_power () {
        rise_power (scalar) { values ("0.00717722"); }
        fall_power (scalar) { values ("0.00998298"); }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.00567875;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0046875, -0.0804687", \
            "0.139844, 0.0695313" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.034375, -0.0203125", \
            "0.164063, 0.109375" \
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
            "-0.0179687, 0.0367188", \
            "-0.139063, -0.0929688" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0476563, 0.125781", \
            "-0.04375, -0.0140625" \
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
            "0.19122, 0.2088, 0.25276", \
            "0.22819, 0.24578, 0.28974", \
            "0.330307, 0.347787, 0.391807" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0346, 0.0474, 0.08846", \
            "0.0346, 0.04732, 0.0885", \
            "0.03374, 0.04727, 0.08838" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.17156, 0.1907, 0.23665", \
            "0.20802, 0.22714, 0.27309", \
            "0.309707, 0.328787, 0.374647" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03771, 0.05141, 0.08723", \
            "0.03768, 0.05134, 0.08722", \
            "0.03813, 0.05125, 0.08737" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.020576, 0.020601, 0.0207436", \
            "0.0205074, 0.0205314, 0.0206748", \
            "0.034837, 0.0348978, 0.0350549" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0195224, 0.0195792, 0.0198756", \
            "0.0193727, 0.0194293, 0.0197251", \
            "0.048761, 0.0487979, 0.0490279" \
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
  cell (irqsync_rstsync2_l) {
    area : 79.8336;
    cell_leakage_power : 5102.45;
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
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00269093;
      internal_power () {
        rise_power (scalar) { values ("0.0151937"); }
        fall_power (scalar) { values ("0.0200273"); }
      }
    }
    pin (RST_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00212344;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.364453" \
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
            "-0.363281" \
          );
        }
      }
    }
    pin (RST_SYNC_B) {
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
            "0.20098, 0.22692, 0.29675", \
            "0.23857, 0.26452, 0.33435", \
            "0.355993, 0.382063, 0.451863" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03298, 0.05549, 0.13737", \
            "0.03304, 0.05555, 0.13733", \
            "0.03255, 0.05548, 0.13725" \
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
            "0.37928, 0.40723, 0.47382", \
            "0.41517, 0.44313, 0.50972", \
            "0.53658, 0.56452, 0.6311" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03647, 0.05718, 0.119", \
            "0.03655, 0.05713, 0.11897", \
            "0.03636, 0.05719, 0.11902" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0255367, 0.0256109, 0.0257639", \
            "0.0255691, 0.0256291, 0.0257526", \
            "0.0743136, 0.0743983, 0.074535" \
          );
        }
      }
      internal_power () {
        related_pin : "RST_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.106728, 0.106781, 0.106952", \
            "0.10666, 0.106714, 0.10696", \
            "0.126958, 0.132857, 0.154764" \
          );
        }
      }
    }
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
