library (irqsync_reqack_ack__slow_1p08V_125C) {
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
  cell (irqsync_reqack_ack) {
    area : 114.307;
    cell_leakage_power : 5685.2;
    leakage_power () {
      value : 4874.61;
      when : "!ACK&!CLK&!REQ&!RESET_B";
    }
    leakage_power () {
      value : 5712.67;
      when : "!ACK&!CLK&!REQ&RESET_B";
    }
    leakage_power () {
      value : 5417.19;
      when : "!ACK&!CLK&REQ&!RESET_B";
    }
    leakage_power () {
      value : 5991.54;
      when : "!ACK&!CLK&REQ&RESET_B";
    }
    leakage_power () {
      value : 4715.7;
      when : "!ACK&CLK&!REQ&!RESET_B";
    }
    leakage_power () {
      value : 6131.1;
      when : "!ACK&CLK&!REQ&RESET_B";
    }
    leakage_power () {
      value : 5258.28;
      when : "!ACK&CLK&REQ&!RESET_B";
    }
    leakage_power () {
      value : 6211.42;
      when : "!ACK&CLK&REQ&RESET_B";
    }
    leakage_power () {
      value : 5607.56;
      when : "ACK&!CLK&!REQ&RESET_B";
    }
    leakage_power () {
      value : 5894.58;
      when : "ACK&!CLK&REQ&RESET_B";
    }
    leakage_power () {
      value : 6162.54;
      when : "ACK&CLK&!REQ&RESET_B";
    }
    leakage_power () {
      value : 6245.2;
      when : "ACK&CLK&REQ&RESET_B";
    }
    ff (IQ1, IQN1) {
      next_state : "REQ";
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
      capacitance : 0.00279909;
      rise_capacitance : 0.00279909;
      fall_capacitance : 0.00275038;
      internal_power () {
        when : "!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3))))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0167433, 0.0166878, 0.0165912");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0199259, 0.0199627, 0.0198918");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0199259, 0.0199627, 0.0198918");
        }
      }
    }
    pin (REQ) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0326841;
      rise_capacitance : 0.0326841;
      fall_capacitance : 0.0282781;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.046875" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.0171875" \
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
            "0.06875" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.00625" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.0021736;
      rise_capacitance : 0.00217357;
      fall_capacitance : 0.0021736;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.631641" \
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
            "-0.630566" \
          );
        }
      }
    }
    pin (ACK) {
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
            "0.414367, 0.448967, 0.554367", \
            "0.452833, 0.487433, 0.592833", \
            "0.594133, 0.628733, 0.734233" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0774, 0.1116, 0.2412", \
            "0.0773, 0.1116, 0.2412", \
            "0.0774, 0.1116, 0.2412" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.339467, 0.375667, 0.477367", \
            "0.377833, 0.414033, 0.515733", \
            "0.518033, 0.554133, 0.655833" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0821, 0.1121, 0.2155", \
            "0.0821, 0.1122, 0.2155", \
            "0.0821, 0.1122, 0.2156" \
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
            "0.82857, 0.86663, 0.97113", \
            "0.86607, 0.90414, 1.00864", \
            "1.00323, 1.04128, 1.14579" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0912, 0.12008, 0.2194", \
            "0.0912, 0.12005, 0.2194", \
            "0.09116, 0.12012, 0.21936" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0285361, 0.0285325, 0.0285656", \
            "0.0284882, 0.0284846, 0.0285166", \
            "0.0284127, 0.0284106, 0.0284405" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0271207, 0.0271917, 0.0273032", \
            "0.0270631, 0.0271336, 0.0272451", \
            "0.0269134, 0.0269861, 0.0270926" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.181898, 0.181635, 0.181769", \
            "0.181853, 0.18159, 0.181724", \
            "0.181734, 0.181465, 0.1816" \
          );
        }
      }
    }
    pin (VALID) {
      direction : "output";
      function : "(IQ2&!IQ3)";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.549733, 0.585933, 0.714033", \
            "0.588167, 0.624367, 0.752467", \
            "0.729567, 0.765667, 0.893767" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0462, 0.0901, 0.2636", \
            "0.0461, 0.09, 0.2636", \
            "0.046, 0.09, 0.2636" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.502067, 0.543667, 0.688667", \
            "0.540533, 0.582133, 0.727133", \
            "0.681833, 0.723433, 0.868433" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0648, 0.1146, 0.3061", \
            "0.0649, 0.1145, 0.306", \
            "0.0648, 0.1146, 0.306" \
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
            "0.98924, 1.03193, 1.17684", \
            "1.02675, 1.06945, 1.21436", \
            "1.16397, 1.20667, 1.35157" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.04944, 0.0977, 0.28837", \
            "0.04947, 0.09771, 0.28838", \
            "0.04943, 0.0977, 0.28836" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0335581, 0.0336504, 0.0337186", \
            "0.0335028, 0.0335951, 0.0336599", \
            "0.0334391, 0.0335324, 0.0335693" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0285688, 0.0286395, 0.0287183", \
            "0.0285207, 0.0285913, 0.0286687", \
            "0.0284453, 0.0285155, 0.0285889" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.160946, 0.161147, 0.161352", \
            "0.160903, 0.161103, 0.161313", \
            "0.160842, 0.161052, 0.16133" \
          );
        }
      }
    }
  }
}
