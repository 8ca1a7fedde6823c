library (irqsync_reqack_ack__typ_1p20V_25C) {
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
  cell (irqsync_reqack_ack) {
    area : 114.307;
    cell_leakage_power : 984.632;
    leakage_power () {
      value : 935.704;
      when : "!ACK&!CLK&!REQ&!RESET_B";
    }
    leakage_power () {
      value : 1053.19;
      when : "!ACK&!CLK&!REQ&RESET_B";
    }
    leakage_power () {
      value : 999.27;
      when : "!ACK&!CLK&REQ&!RESET_B";
    }
    leakage_power () {
      value : 1045.94;
      when : "!ACK&!CLK&REQ&RESET_B";
    }
    leakage_power () {
      value : 893.271;
      when : "!ACK&CLK&!REQ&!RESET_B";
    }
    leakage_power () {
      value : 1018.39;
      when : "!ACK&CLK&!REQ&RESET_B";
    }
    leakage_power () {
      value : 956.83;
      when : "!ACK&CLK&REQ&!RESET_B";
    }
    leakage_power () {
      value : 1006.56;
      when : "!ACK&CLK&REQ&RESET_B";
    }
    leakage_power () {
      value : 992.815;
      when : "ACK&!CLK&!REQ&RESET_B";
    }
    leakage_power () {
      value : 985.561;
      when : "ACK&!CLK&REQ&RESET_B";
    }
    leakage_power () {
      value : 969.939;
      when : "ACK&CLK&!REQ&RESET_B";
    }
    leakage_power () {
      value : 958.116;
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
      capacitance : 0.00293291;
      rise_capacitance : 0.00293291;
      fall_capacitance : 0.00293034;
      internal_power () {
        when : "!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3))))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0209502, 0.0208972, 0.0209033");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0256055, 0.0255646, 0.0255492");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0256055, 0.0255646, 0.0255492");
        }
      }
    }
    pin (REQ) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429361;
      rise_capacitance : 0.0429361;
      fall_capacitance : 0.0346827;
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
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00226865;
      rise_capacitance : 0.00226818;
      fall_capacitance : 0.00226865;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.403125" \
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
            "-0.401465" \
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
            "0.260167, 0.282167, 0.349667", \
            "0.297633, 0.319633, 0.387233", \
            "0.424033, 0.446133, 0.513633" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0519, 0.0736, 0.158", \
            "0.052, 0.0736, 0.158", \
            "0.0516, 0.0738, 0.1581" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.214067, 0.236367, 0.298667", \
            "0.251333, 0.273633, 0.335933", \
            "0.376433, 0.398633, 0.461033" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0527, 0.0708, 0.1328", \
            "0.0527, 0.0708, 0.1329", \
            "0.0531, 0.071, 0.1329" \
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
            "0.49758, 0.52128, 0.58559", \
            "0.53346, 0.55716, 0.62147", \
            "0.65534, 0.67906, 0.74336" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.05951, 0.07647, 0.13563", \
            "0.05956, 0.07646, 0.13564", \
            "0.05938, 0.07648, 0.13563" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0357461, 0.0357455, 0.0358187", \
            "0.0357107, 0.0357095, 0.0357811", \
            "0.0358553, 0.0358531, 0.0359081" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0340261, 0.034128, 0.0342593", \
            "0.0339556, 0.0340571, 0.0341873", \
            "0.0338959, 0.0339851, 0.0341147" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.217084, 0.216662, 0.216848", \
            "0.216978, 0.216553, 0.216743", \
            "0.217584, 0.217171, 0.217364" \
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
            "0.344133, 0.367133, 0.448533", \
            "0.381567, 0.404667, 0.486067", \
            "0.507867, 0.531167, 0.612467" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.031, 0.0585, 0.1703", \
            "0.0307, 0.0585, 0.1702", \
            "0.0315, 0.0588, 0.1702" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.313067, 0.337767, 0.423167", \
            "0.350533, 0.375333, 0.460633", \
            "0.476933, 0.501733, 0.587033" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0408, 0.0694, 0.1815", \
            "0.0406, 0.0694, 0.1815", \
            "0.0407, 0.0693, 0.1816" \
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
            "0.59675, 0.62236, 0.70762", \
            "0.63264, 0.65823, 0.7435", \
            "0.7546, 0.78026, 0.86549" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03083, 0.05854, 0.17032", \
            "0.03096, 0.05846, 0.17033", \
            "0.03116, 0.05861, 0.17032" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0422051, 0.042321, 0.042388", \
            "0.0421607, 0.0422764, 0.0423296", \
            "0.0423356, 0.0424531, 0.0424025" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0357868, 0.0358788, 0.0359819", \
            "0.0357512, 0.0358429, 0.0359449", \
            "0.0358966, 0.0359882, 0.0360857" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.193748, 0.194006, 0.194273", \
            "0.193643, 0.193901, 0.194167", \
            "0.194401, 0.194659, 0.194926" \
          );
        }
      }
    }
  }
}
