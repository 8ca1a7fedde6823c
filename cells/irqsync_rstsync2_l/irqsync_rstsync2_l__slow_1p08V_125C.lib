library (irqsync_rstsync2_l__slow_1p08V_125C) {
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
  cell (irqsync_rstsync2_l) {
    area : 79.8336;
    cell_leakage_power : 3907.18;
    leakage_power () {
      value : 3781.99;
      when : "!CLK&!RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 4095.96;
      when : "!CLK&RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 3962.8;
      when : "!CLK&RST_B&RST_SYNC_B";
    }
    leakage_power () {
      value : 3623.84;
      when : "CLK&!RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 4192.57;
      when : "CLK&RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 3785.95;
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
      capacitance : 0.00279918;
      rise_capacitance : 0.00279918;
      fall_capacitance : 0.00277893;
      internal_power () {
        when : "!RST_B|(!((IQ1)^(IQ2)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0121895, 0.0121255, 0.0120176");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0156102, 0.0156584, 0.0155859");
        }
      }
      internal_power () {
        when : "!(!RST_B|(!((IQ1)^(IQ2))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0156102, 0.0156584, 0.0155859");
        }
      }
    }
    pin (RST_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00217483;
      rise_capacitance : 0.00217473;
      fall_capacitance : 0.00217483;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.556934" \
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
            "-0.555859" \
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
            "0.320997, 0.361577, 0.470537", \
            "0.359343, 0.399933, 0.508893", \
            "0.497983, 0.538573, 0.647543" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.04987, 0.08561, 0.21229", \
            "0.04986, 0.08559, 0.21228", \
            "0.04985, 0.08564, 0.21228" \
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
            "0.70917, 0.7534, 0.86097", \
            "0.74651, 0.79074, 0.89831", \
            "0.88051, 0.92472, 1.0323" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.05595, 0.08993, 0.19324", \
            "0.05591, 0.08992, 0.19323", \
            "0.05582, 0.08976, 0.1932" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0204138, 0.0204722, 0.020573", \
            "0.0203516, 0.0204098, 0.0205107", \
            "0.0202944, 0.0203566, 0.0204578" \
          );
        }
      }
      internal_power () {
        related_pin : "RST_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.114818, 0.114871, 0.114997", \
            "0.114742, 0.114795, 0.114922", \
            "0.114598, 0.114651, 0.114776" \
          );
        }
      }
    }
  }
}
