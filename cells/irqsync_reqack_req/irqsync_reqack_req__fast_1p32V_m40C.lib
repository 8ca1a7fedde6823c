library (irqsync_reqack_req__fast_1p32V_m40C) {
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
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.3");
    index_2 ("0.05, 0.3");
  }
  cell (irqsync_reqack_req) {
    area : 107.05;
    cell_leakage_power : 1627.22;
    leakage_power () {
      value : 1732.12;
      when : "!ACK&!ACK_S&!CLK&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 1836.45;
      when : "!ACK&!ACK_S&!CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1670.73;
      when : "!ACK&!ACK_S&CLK&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 1449.51;
      when : "!ACK&!ACK_S&CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1800.67;
      when : "!ACK&ACK_S&!CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1418.99;
      when : "!ACK&ACK_S&CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1731.61;
      when : "ACK&!ACK_S&!CLK&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 1731.79;
      when : "ACK&!ACK_S&!CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1670.22;
      when : "ACK&!ACK_S&CLK&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 1409.55;
      when : "ACK&!ACK_S&CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1696.02;
      when : "ACK&ACK_S&!CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 1379.03;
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
      capacitance : 0.00309291;
      rise_capacitance : 0.00309291;
      fall_capacitance : 0.00308752;
      internal_power () {
        when : "!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0258308, 0.02585, 0.026801");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0323467, 0.032292, 0.0330403");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0323467, 0.032292, 0.0330403");
        }
      }
    }
    pin (ACK) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0520527;
      rise_capacitance : 0.0520527;
      fall_capacitance : 0.0426861;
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
    pin (SEND) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0519947;
      rise_capacitance : 0.0519947;
      fall_capacitance : 0.0426237;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.0140625, -0.096875", \
            "0.110938, 0.0453125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0140625, -0.053125", \
            "0.128125, 0.078125" \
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
            "0.0546875, 0.126562", \
            "-0.025, -0.0125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.0015625, 0.0671875", \
            "-0.115625, -0.0671875" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00239909;
      rise_capacitance : 0.00237787;
      fall_capacitance : 0.00239909;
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
            "0.16214, 0.1799, 0.22622", \
            "0.19731, 0.21512, 0.26148", \
            "0.2959, 0.3137, 0.3599" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02588, 0.04025, 0.09181", \
            "0.02619, 0.04064, 0.09176", \
            "0.0259, 0.04, 0.0917" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.13198, 0.14929, 0.19278", \
            "0.16699, 0.18432, 0.22782", \
            "0.2641, 0.2816, 0.3254" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02423, 0.03764, 0.08112", \
            "0.02384, 0.03808, 0.08091", \
            "0.0252, 0.0384, 0.0813" \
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
            "0.31639, 0.33486, 0.37944", \
            "0.35023, 0.36864, 0.41318", \
            "0.44655, 0.46495, 0.50955" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02709, 0.04071, 0.08239", \
            "0.0274, 0.04054, 0.08252", \
            "0.02712, 0.04079, 0.08247" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0399575, 0.0399542, 0.0400414", \
            "0.0400475, 0.0400099, 0.040091", \
            "0.0413458, 0.0412845, 0.0414015" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0383579, 0.0384156, 0.0385798", \
            "0.0383155, 0.0384379, 0.038549", \
            "0.0393875, 0.0393943, 0.039518" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.186831, 0.186895, 0.186921", \
            "0.187015, 0.186974, 0.187074", \
            "0.190467, 0.190419, 0.19053" \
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
            "0.160113, 0.177923, 0.224013", \
            "0.195187, 0.213187, 0.259237", \
            "0.294577, 0.312417, 0.358277" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0249, 0.03898, 0.09049", \
            "0.02473, 0.03951, 0.0902", \
            "0.0247, 0.03878, 0.09023" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.129823, 0.147193, 0.190483", \
            "0.164757, 0.182297, 0.225547", \
            "0.262537, 0.280237, 0.323817" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02291, 0.03673, 0.07993", \
            "0.02321, 0.03689, 0.07977", \
            "0.0243, 0.03764, 0.08027" \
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
            "0.3168, 0.3353, 0.37965", \
            "0.35065, 0.36909, 0.41341", \
            "0.44518, 0.46367, 0.50802" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02551, 0.03944, 0.08089", \
            "0.02565, 0.03881, 0.08113", \
            "0.02552, 0.03942, 0.08093" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0525439, 0.0525246, 0.052616", \
            "0.0525545, 0.0525041, 0.0525972", \
            "0.0540023, 0.0539702, 0.0540694" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.050417, 0.0505569, 0.0506301", \
            "0.0503499, 0.0505487, 0.050612", \
            "0.0515836, 0.0516527, 0.0517036" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.135619, 0.135705, 0.135765", \
            "0.135951, 0.135988, 0.136051", \
            "0.147432, 0.147543, 0.147618" \
          );
        }
      }
    }
  }
}
