library (irqsync_sync3r_x2__fast_1p32V_m40C) {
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
  cell (irqsync_sync3r_x2) {
    /* setup/hold/recovery/removal measured on irqsync_sync3r_x1: same stage 1 */
    area : 108.864;
    cell_leakage_power : 1725.2;
    leakage_power () {
      value : 1827.86;
      when : "!CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1951.69;
      when : "!CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 1868.36;
      when : "!CLK&!D&Q&RESET_B";
    }
    leakage_power () {
      value : 1827.35;
      when : "!CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1846.99;
      when : "!CLK&D&!Q&RESET_B";
    }
    leakage_power () {
      value : 1763.65;
      when : "!CLK&D&Q&RESET_B";
    }
    leakage_power () {
      value : 1766.47;
      when : "CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1580.05;
      when : "CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 1501.98;
      when : "CLK&!D&Q&RESET_B";
    }
    leakage_power () {
      value : 1765.95;
      when : "CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1540.09;
      when : "CLK&D&!Q&RESET_B";
    }
    leakage_power () {
      value : 1462.02;
      when : "CLK&D&Q&RESET_B";
    }
    ff (IQ1, IQN1) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    ff (IQ2, IQN2) {
      next_state : "IQ1";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    ff (IQ3, IQN3) {
      next_state : "IQ2";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00306183;
      rise_capacitance : 0.00306009;
      fall_capacitance : 0.00306183;
      internal_power () {
        when : "!RESET_B|(!((IQ2)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0257776, 0.0258199, 0.0267579");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0322861, 0.0321886, 0.0329438");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ2)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0322861, 0.0321886, 0.0329438");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0520114;
      rise_capacitance : 0.0520114;
      fall_capacitance : 0.0426464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.015625" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.009375" \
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
            "0.025" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.003125" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00235842;
      rise_capacitance : 0.0023573;
      fall_capacitance : 0.00235842;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.268359" \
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
            "-0.266992" \
          );
        }
      }
    }
    pin (Q) {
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
            "0.165767, 0.177767, 0.207667", \
            "0.201133, 0.213033, 0.242933", \
            "0.299833, 0.311833, 0.341533" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0255, 0.034, 0.0604", \
            "0.0255, 0.0342, 0.0609", \
            "0.0253, 0.034, 0.0604" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.142667, 0.154767, 0.184767", \
            "0.177733, 0.189833, 0.219833", \
            "0.275533, 0.287733, 0.317833" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0257, 0.0343, 0.059", \
            "0.0259, 0.0343, 0.0586", \
            "0.0264, 0.0352, 0.059" \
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
            "0.32733, 0.33988, 0.37041", \
            "0.36113, 0.37359, 0.40414", \
            "0.45796, 0.47041, 0.50092" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02775, 0.03635, 0.06031", \
            "0.02823, 0.0366, 0.06054", \
            "0.02843, 0.03636, 0.06037" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.043379, 0.0430395, 0.0432771", \
            "0.0435464, 0.0431661, 0.043397", \
            "0.044687, 0.0443549, 0.0443256" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0417025, 0.0414946, 0.0416869", \
            "0.0416741, 0.041497, 0.0417311", \
            "0.0429226, 0.0425957, 0.0426699" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.270077, 0.26971, 0.269644", \
            "0.270252, 0.269933, 0.269862", \
            "0.275537, 0.275162, 0.275205" \
          );
        }
      }
    }
  }
}
