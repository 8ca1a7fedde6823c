library (irqsync_reqack_req__typ_1p20V_25C) {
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
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.3");
    index_2 ("0.05, 0.3");
  }
  cell (irqsync_reqack_req) {
    area : 107.05;
    cell_leakage_power : 890.474;
    leakage_power () {
      value : 848.147;
      when : "!ACK&!ACK_S&!CLK&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 956.108;
      when : "!ACK&!ACK_S&!CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 805.706;
      when : "!ACK&!ACK_S&CLK&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 889.575;
      when : "!ACK&!ACK_S&CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 926.695;
      when : "!ACK&ACK_S&!CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 872.083;
      when : "!ACK&ACK_S&CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 911.714;
      when : "ACK&!ACK_S&!CLK&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 948.887;
      when : "ACK&!ACK_S&!CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 869.274;
      when : "ACK&!ACK_S&CLK&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 877.75;
      when : "ACK&!ACK_S&CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 919.48;
      when : "ACK&ACK_S&!CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 860.264;
      when : "ACK&ACK_S&CLK&RESET_B&!SEND";
    }
    ff (IQ1, IQN1) {
      next_state : "ACK";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    ff (IQ2, IQN2) {
      next_state : "IQ1";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    ff (IQ3, IQN3) {
      next_state : "SEND";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00294261;
      rise_capacitance : 0.00294261;
      fall_capacitance : 0.00293309;
      internal_power () {
        when : "!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0209606, 0.0209004, 0.0209082");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0255188, 0.0255097, 0.0254947");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0255188, 0.0255097, 0.0254947");
        }
      }
    }
    pin (ACK) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429782;
      rise_capacitance : 0.0429782;
      fall_capacitance : 0.0347223;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.025" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.0109375" \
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
            "0.0390625" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.0046875" \
          );
        }
      }
    }
    pin (SEND) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429269;
      rise_capacitance : 0.0429269;
      fall_capacitance : 0.03467;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.021875, -0.125", \
            "0.114063, 0.0203125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0203125, -0.0625", \
            "0.15, 0.0765625" \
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
            "0.0796875, 0.171875", \
            "-0.0125, 0.040625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.003125, 0.0828125", \
            "-0.128125, -0.0578125" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00228463;
      rise_capacitance : 0.002276;
      fall_capacitance : 0.00228463;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.40166" \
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
            "-0.399805" \
          );
        }
      }
    }
    pin (ACK_S) {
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
            "0.24133, 0.26734, 0.33742", \
            "0.27881, 0.30483, 0.37491", \
            "0.405, 0.4311, 0.5012" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03562, 0.05795, 0.13927", \
            "0.03568, 0.05808, 0.13925", \
            "0.0357, 0.0581, 0.1391" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.19636, 0.22261, 0.28802", \
            "0.23367, 0.25993, 0.32532", \
            "0.3586, 0.3848, 0.4503" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03439, 0.05519, 0.11887", \
            "0.0344, 0.05525, 0.11894", \
            "0.0344, 0.0556, 0.119" \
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
            "0.47605, 0.50387, 0.57071", \
            "0.51194, 0.53975, 0.60658", \
            "0.63369, 0.6615, 0.72835" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03864, 0.05878, 0.12071", \
            "0.03851, 0.05878, 0.12075", \
            "0.03871, 0.05893, 0.12076" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0319801, 0.0320254, 0.0321385", \
            "0.0319282, 0.031973, 0.0320858", \
            "0.0320903, 0.0321377, 0.0322469" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0309169, 0.0310319, 0.0312053", \
            "0.0308299, 0.0309468, 0.0311213", \
            "0.030764, 0.030876, 0.0310448" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.14807, 0.148111, 0.14826", \
            "0.147982, 0.148022, 0.148171", \
            "0.148316, 0.148368, 0.148523" \
          );
        }
      }
    }
    pin (REQ) {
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
            "0.238523, 0.264803, 0.334693", \
            "0.275957, 0.302267, 0.372147", \
            "0.402267, 0.428537, 0.498397" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03407, 0.05638, 0.13744", \
            "0.03396, 0.05636, 0.13742", \
            "0.03365, 0.05612, 0.13751" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.191663, 0.217913, 0.282843", \
            "0.228977, 0.255197, 0.320117", \
            "0.353647, 0.380077, 0.445007" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03246, 0.05339, 0.11705", \
            "0.03255, 0.0533, 0.11701", \
            "0.03231, 0.05363, 0.11704" \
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
            "0.47584, 0.50368, 0.57023", \
            "0.51172, 0.53956, 0.6061", \
            "0.63259, 0.66043, 0.72697" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03608, 0.05676, 0.11875", \
            "0.03589, 0.05678, 0.11878", \
            "0.0361, 0.05692, 0.11878" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0319572, 0.032004, 0.0321198", \
            "0.0319052, 0.031952, 0.032067", \
            "0.0320574, 0.0321067, 0.0322178" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0304164, 0.0305452, 0.0307265", \
            "0.0303396, 0.0304697, 0.0306505", \
            "0.0302771, 0.0303882, 0.03056" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0855199, 0.085566, 0.0857244", \
            "0.0854538, 0.0854993, 0.0856579", \
            "0.0855052, 0.0855638, 0.0857291" \
          );
        }
      }
    }
  }
}
