library (irqsync_rstsync2_l__typ_1p20V_25C) {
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
  cell (irqsync_rstsync2_l) {
    area : 79.8336;
    cell_leakage_power : 698.033;
    leakage_power () {
      value : 745.874;
      when : "!CLK&!RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 754.803;
      when : "!CLK&RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 694.13;
      when : "!CLK&RST_B&RST_SYNC_B";
    }
    leakage_power () {
      value : 703.435;
      when : "CLK&!RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 701.091;
      when : "CLK&RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 588.869;
      when : "CLK&RST_B&RST_SYNC_B";
    }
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
      capacitance : 0.00293436;
      rise_capacitance : 0.00293379;
      fall_capacitance : 0.00293436;
      internal_power () {
        when : "!RST_B|(!((IQ1)^(IQ2)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0151876, 0.0151532, 0.0152124");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0200465, 0.0200179, 0.0200299");
        }
      }
      internal_power () {
        when : "!(!RST_B|(!((IQ1)^(IQ2))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0200465, 0.0200179, 0.0200299");
        }
      }
    }
    pin (RST_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00227015;
      rise_capacitance : 0.00226846;
      fall_capacitance : 0.00227015;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.363574" \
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
            "0.201057, 0.226987, 0.296817", \
            "0.238583, 0.264523, 0.334353", \
            "0.356183, 0.382243, 0.452043" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03298, 0.05549, 0.13737", \
            "0.03304, 0.05555, 0.13734", \
            "0.03254, 0.05548, 0.13725" \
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
            "0.42273, 0.45069, 0.51728", \
            "0.4586, 0.48654, 0.55314", \
            "0.5738, 0.60182, 0.66842" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03647, 0.05718, 0.11917", \
            "0.03656, 0.05724, 0.11919", \
            "0.03679, 0.05719, 0.11904" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0255847, 0.025644, 0.0257666", \
            "0.025555, 0.025615, 0.0257384", \
            "0.0257294, 0.0258145, 0.0259513" \
          );
        }
      }
      internal_power () {
        related_pin : "RST_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.136453, 0.136506, 0.136669", \
            "0.136343, 0.136396, 0.136558", \
            "0.137288, 0.13734, 0.137501" \
          );
        }
      }
    }
  }
}
