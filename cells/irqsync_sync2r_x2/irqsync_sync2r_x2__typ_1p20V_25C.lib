library (irqsync_sync2r_x2__typ_1p20V_25C) {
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
  cell (irqsync_sync2r_x2) {
    /* setup/hold/recovery/removal measured on irqsync_sync2r_x1: same stage 1 */
    area : 78.0192;
    cell_leakage_power : 693.491;
    leakage_power () {
      value : 659.552;
      when : "!CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 757.058;
      when : "!CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 698.616;
      when : "!CLK&!D&Q&RESET_B";
    }
    leakage_power () {
      value : 723.117;
      when : "!CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 749.91;
      when : "!CLK&D&!Q&RESET_B";
    }
    leakage_power () {
      value : 691.464;
      when : "!CLK&D&Q&RESET_B";
    }
    leakage_power () {
      value : 617.111;
      when : "CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 715.272;
      when : "CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 668.75;
      when : "CLK&!D&Q&RESET_B";
    }
    leakage_power () {
      value : 680.672;
      when : "CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 703.448;
      when : "CLK&D&!Q&RESET_B";
    }
    leakage_power () {
      value : 656.929;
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
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00290833;
      rise_capacitance : 0.00290699;
      fall_capacitance : 0.00290833;
      internal_power () {
        when : "!RESET_B|(!((IQ1)^(IQ2)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0152998, 0.0152524, 0.0153263");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0198149, 0.0197927, 0.0198053");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ1)^(IQ2))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0198149, 0.0197927, 0.0198053");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429444;
      rise_capacitance : 0.0429444;
      fall_capacitance : 0.0346671;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.0078125" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.01875" \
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
            "0.021875" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.0125" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00228586;
      rise_capacitance : 0.00227891;
      fall_capacitance : 0.00228586;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.316699" \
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
            "-0.315137" \
          );
        }
      }
    }
    pin (Q) {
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
            "0.20979, 0.22733, 0.27128", \
            "0.24729, 0.26487, 0.30882", \
            "0.3653, 0.3829, 0.4268" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03424, 0.04699, 0.08823", \
            "0.03422, 0.04688, 0.08831", \
            "0.0339, 0.0468, 0.0883" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.19403, 0.21325, 0.25942", \
            "0.23125, 0.25046, 0.29659", \
            "0.3483, 0.3676, 0.4137" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03838, 0.05153, 0.08755", \
            "0.03816, 0.05161, 0.08744", \
            "0.0382, 0.0517, 0.0875" \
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
            "0.43862, 0.45796, 0.5041", \
            "0.47447, 0.49382, 0.53997", \
            "0.5886, 0.60791, 0.65399" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.04036, 0.05305, 0.08865", \
            "0.04039, 0.05301, 0.08865", \
            "0.03989, 0.05314, 0.08846" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.028485, 0.0285066, 0.0286844", \
            "0.0284552, 0.0284794, 0.0286598", \
            "0.028686, 0.0287578, 0.0289424" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0276518, 0.0276889, 0.0279529", \
            "0.027564, 0.0275986, 0.0278635", \
            "0.027551, 0.0275615, 0.0278173" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.133914, 0.133866, 0.134004", \
            "0.133817, 0.133768, 0.133904", \
            "0.134491, 0.134424, 0.13458" \
          );
        }
      }
    }
  }
}
