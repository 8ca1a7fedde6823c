library (irqsync_togglesync__typ_1p20V_25C) {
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
  cell (irqsync_togglesync) {
    area : 123.379;
    cell_leakage_power : 1057.69;
    leakage_power () {
      value : 983.7;
      when : "!CLK&!P&!RESET_B&!T";
    }
    leakage_power () {
      value : 1047.26;
      when : "!CLK&!P&!RESET_B&T";
    }
    leakage_power () {
      value : 1104.87;
      when : "!CLK&!P&RESET_B&!T";
    }
    leakage_power () {
      value : 1097.59;
      when : "!CLK&!P&RESET_B&T";
    }
    leakage_power () {
      value : 1112.34;
      when : "!CLK&P&RESET_B&!T";
    }
    leakage_power () {
      value : 1105.06;
      when : "!CLK&P&RESET_B&T";
    }
    leakage_power () {
      value : 941.263;
      when : "CLK&!P&!RESET_B&!T";
    }
    leakage_power () {
      value : 1004.83;
      when : "CLK&!P&!RESET_B&T";
    }
    leakage_power () {
      value : 1044.29;
      when : "CLK&!P&RESET_B&!T";
    }
    leakage_power () {
      value : 1032.46;
      when : "CLK&!P&RESET_B&T";
    }
    leakage_power () {
      value : 1115.24;
      when : "CLK&P&RESET_B&!T";
    }
    leakage_power () {
      value : 1103.41;
      when : "CLK&P&RESET_B&T";
    }
    ff (IQ1, IQN1) {
      next_state : "T";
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
      capacitance : 0.0029336;
      rise_capacitance : 0.0029336;
      fall_capacitance : 0.00293101;
      internal_power () {
        when : "!RESET_B|(!(((IQ1^IQ2))^((IQ2^IQ3))))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0209428, 0.0208897, 0.0208951");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0256165, 0.0255756, 0.0255602");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!(((IQ1^IQ2))^((IQ2^IQ3)))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0256165, 0.0255756, 0.0255602");
        }
      }
    }
    pin (T) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429752;
      rise_capacitance : 0.0429752;
      fall_capacitance : 0.034721;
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
      capacitance : 0.00227093;
      rise_capacitance : 0.00227047;
      fall_capacitance : 0.00227093;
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
    pin (P) {
      direction : "output";
      function : "(IQ2^IQ3)";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.422533, 0.445833, 0.512033", \
            "0.459967, 0.483267, 0.549467", \
            "0.586367, 0.609767, 0.676067" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0321, 0.053, 0.1355", \
            "0.0323, 0.0529, 0.1356", \
            "0.0323, 0.053, 0.1356" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.373567, 0.396667, 0.457767", \
            "0.411133, 0.434233, 0.495233", \
            "0.537533, 0.560633, 0.621733" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.031, 0.05, 0.1147", \
            "0.0311, 0.0498, 0.1147", \
            "0.0313, 0.0501, 0.1147" \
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
            "0.67197, 0.69574, 0.75688", \
            "0.70783, 0.73163, 0.79276", \
            "0.82979, 0.85357, 0.91472" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03378, 0.05198, 0.11499", \
            "0.03377, 0.052, 0.11499", \
            "0.03374, 0.05191, 0.11498" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0476172, 0.0476798, 0.0478217", \
            "0.0475698, 0.0476328, 0.0477707", \
            "0.0477432, 0.0478093, 0.0478739" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0425434, 0.042653, 0.0428063", \
            "0.042507, 0.0426167, 0.0427702", \
            "0.042655, 0.042764, 0.0429179" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.199837, 0.199925, 0.200095", \
            "0.19973, 0.199819, 0.19999", \
            "0.200498, 0.20058, 0.20075" \
          );
        }
      }
    }
  }
}
