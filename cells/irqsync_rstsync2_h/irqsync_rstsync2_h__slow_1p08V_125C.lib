library (irqsync_rstsync2_h__slow_1p08V_125C) {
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
  cell (irqsync_rstsync2_h) {
    area : 79.8336;
    cell_leakage_power : 3474.75;
    leakage_power () {
      value : 3287.39;
      when : "!CLK&!RST&!RST_SYNC";
    }
    leakage_power () {
      value : 3504.61;
      when : "!CLK&!RST&RST_SYNC";
    }
    leakage_power () {
      value : 3694.68;
      when : "!CLK&RST&RST_SYNC";
    }
    leakage_power () {
      value : 3110.55;
      when : "CLK&!RST&!RST_SYNC";
    }
    leakage_power () {
      value : 3714.76;
      when : "CLK&!RST&RST_SYNC";
    }
    leakage_power () {
      value : 3536.53;
      when : "CLK&RST&RST_SYNC";
    }
    ff (IQ1, IQN1) {
      next_state : "0";
      clocked_on : "CLK";
      preset : "RST";
    }
    ff (IQ2, IQN2) {
      next_state : "IQ1";
      clocked_on : "CLK";
      preset : "RST";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00279013;
      rise_capacitance : 0.00279013;
      fall_capacitance : 0.00277366;
      internal_power () {
        when : "RST|(!((IQ1)^(IQ2)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0123048, 0.0122297, 0.0121234");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0158593, 0.0159195, 0.0158484");
        }
      }
      internal_power () {
        when : "!(RST|(!((IQ1)^(IQ2))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0158593, 0.0159195, 0.0158484");
        }
      }
    }
    pin (RST) {
      direction : "input";
      nextstate_type : "preset";
      capacitance : 0.00835737;
      rise_capacitance : 0.00835737;
      fall_capacitance : 0.00797862;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.435352" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.433008" \
          );
        }
      }
    }
    pin (RST_SYNC) {
      direction : "output";
      function : "IQ2";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.275147, 0.318347, 0.425477", \
            "0.313373, 0.356563, 0.463693", \
            "0.450773, 0.493823, 0.600923" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.05111, 0.08671, 0.19232", \
            "0.05108, 0.08672, 0.19233", \
            "0.05133, 0.08672, 0.19228" \
          );
        }
      }
      timing () {
        related_pin : "RST";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.51955, 0.55998, 0.66506", \
            "0.5586, 0.59904, 0.70412", \
            "0.70777, 0.74828, 0.85336" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.05865, 0.08744, 0.20883", \
            "0.0588, 0.08726, 0.20886", \
            "0.05868, 0.0875, 0.20892" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0199271, 0.0200376, 0.0201754", \
            "0.0198522, 0.0199621, 0.0200997", \
            "0.0196786, 0.0197811, 0.0199176" \
          );
        }
      }
      internal_power () {
        related_pin : "RST";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.11124, 0.111209, 0.111235", \
            "0.111204, 0.111173, 0.111198", \
            "0.113214, 0.113179, 0.113198" \
          );
        }
      }
    }
  }
}
