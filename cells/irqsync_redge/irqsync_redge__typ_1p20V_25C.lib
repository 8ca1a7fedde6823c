library (irqsync_redge__typ_1p20V_25C) {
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
  cell (irqsync_redge) {
    area : 114.307;
    cell_leakage_power : 996.29;
    leakage_power () {
      value : 935.673;
      when : "!CLK&!D&!P&!RESET_B";
    }
    leakage_power () {
      value : 1009.74;
      when : "!CLK&!D&!P&RESET_B";
    }
    leakage_power () {
      value : 1062.68;
      when : "!CLK&!D&P&RESET_B";
    }
    leakage_power () {
      value : 999.232;
      when : "!CLK&D&!P&!RESET_B";
    }
    leakage_power () {
      value : 1002.49;
      when : "!CLK&D&!P&RESET_B";
    }
    leakage_power () {
      value : 1055.43;
      when : "!CLK&D&P&RESET_B";
    }
    leakage_power () {
      value : 893.239;
      when : "CLK&!D&!P&!RESET_B";
    }
    leakage_power () {
      value : 972.308;
      when : "CLK&!D&!P&RESET_B";
    }
    leakage_power () {
      value : 1059.62;
      when : "CLK&!D&P&RESET_B";
    }
    leakage_power () {
      value : 956.797;
      when : "CLK&D&!P&!RESET_B";
    }
    leakage_power () {
      value : 960.482;
      when : "CLK&D&!P&RESET_B";
    }
    leakage_power () {
      value : 1047.79;
      when : "CLK&D&P&RESET_B";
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
      capacitance : 0.00293291;
      rise_capacitance : 0.00293291;
      fall_capacitance : 0.00293034;
      internal_power () {
        when : "!RESET_B|(!(((IQ1&!IQ2))^((IQ2&!IQ3))))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0209457, 0.0208926, 0.0208987");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0256022, 0.0255613, 0.0255459");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!(((IQ1&!IQ2))^((IQ2&!IQ3)))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0256022, 0.0255613, 0.0255459");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429371;
      rise_capacitance : 0.0429371;
      fall_capacitance : 0.0346837;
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
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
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
      capacitance : 0.00226797;
      rise_capacitance : 0.00226751;
      fall_capacitance : 0.00226797;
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
            "0.343733, 0.366833, 0.448133", \
            "0.381167, 0.404267, 0.485667", \
            "0.507467, 0.530767, 0.612167" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0304, 0.058, 0.1697", \
            "0.0304, 0.0581, 0.1698", \
            "0.0312, 0.0584, 0.1697" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.306967, 0.331667, 0.416767", \
            "0.344433, 0.369133, 0.454333", \
            "0.470933, 0.495533, 0.580733" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0399, 0.0685, 0.1808", \
            "0.0399, 0.0686, 0.1808", \
            "0.0397, 0.0684, 0.1808" \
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
            "0.59631, 0.62199, 0.70727", \
            "0.6322, 0.65787, 0.74315", \
            "0.75416, 0.77988, 0.86514" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03052, 0.05804, 0.16985", \
            "0.03063, 0.05797, 0.16986", \
            "0.03077, 0.05815, 0.16985" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0421126, 0.0422298, 0.0422982", \
            "0.042068, 0.0421852, 0.0422401", \
            "0.0422429, 0.0423619, 0.0423156" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0353465, 0.0354308, 0.0355212", \
            "0.0353128, 0.0353962, 0.0354853", \
            "0.0354618, 0.035544, 0.0356286" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.193741, 0.194003, 0.19427", \
            "0.193637, 0.193897, 0.194165", \
            "0.194394, 0.194656, 0.194924" \
          );
        }
      }
    }
  }
}
