library (irqsync_rstsync2_h__typ_1p20V_25C) {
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
  cell (irqsync_rstsync2_h) {
    area : 79.8336;
    cell_leakage_power : 620.213;
    leakage_power () {
      value : 665.834;
      when : "!CLK&!RST&!RST_SYNC";
    }
    leakage_power () {
      value : 667.469;
      when : "!CLK&!RST&RST_SYNC";
    }
    leakage_power () {
      value : 627.893;
      when : "!CLK&RST&RST_SYNC";
    }
    leakage_power () {
      value : 560.576;
      when : "CLK&!RST&!RST_SYNC";
    }
    leakage_power () {
      value : 614.066;
      when : "CLK&!RST&RST_SYNC";
    }
    leakage_power () {
      value : 585.439;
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
      capacitance : 0.00292892;
      rise_capacitance : 0.00292739;
      fall_capacitance : 0.00292892;
      internal_power () {
        when : "RST|(!((IQ1)^(IQ2)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0153457, 0.0152826, 0.0153641");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0203662, 0.0203548, 0.0203656");
        }
      }
      internal_power () {
        when : "!(RST|(!((IQ1)^(IQ2))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0203662, 0.0203548, 0.0203656");
        }
      }
    }
    pin (RST) {
      direction : "input";
      nextstate_type : "preset";
      capacitance : 0.00871533;
      rise_capacitance : 0.00871533;
      fall_capacitance : 0.00843092;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.283008" \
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
            "-0.281934" \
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
            "0.173397, 0.200467, 0.266507", \
            "0.210613, 0.237633, 0.303683", \
            "0.328003, 0.354943, 0.421123" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03282, 0.05463, 0.1183", \
            "0.03298, 0.05463, 0.11834", \
            "0.03291, 0.05498, 0.11846" \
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
            "0.28925, 0.31532, 0.38295", \
            "0.32853, 0.35463, 0.42227", \
            "0.48213, 0.50861, 0.57621" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03873, 0.05711, 0.1354", \
            "0.03886, 0.05745, 0.13539", \
            "0.03917, 0.05753, 0.13555" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0249416, 0.0250598, 0.0252332", \
            "0.0248602, 0.0249796, 0.025155", \
            "0.0248486, 0.0249848, 0.0251626" \
          );
        }
      }
      internal_power () {
        related_pin : "RST";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.127752, 0.127709, 0.127747", \
            "0.128608, 0.128562, 0.128599", \
            "0.137533, 0.137473, 0.137486" \
          );
        }
      }
    }
  }
}
