library (irqsync_rstsync3_l__typ_1p20V_25C) {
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
  cell (irqsync_rstsync3_l) {
    area : 110.678;
    cell_leakage_power : 945.426;
    leakage_power () {
      value : 988.778;
      when : "!CLK&!RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 1013.93;
      when : "!CLK&RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 959.035;
      when : "!CLK&RST_B&RST_SYNC_B";
    }
    leakage_power () {
      value : 946.337;
      when : "CLK&!RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 935.461;
      when : "CLK&RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 829.02;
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
    ff (IQ3, IQN3) {
      next_state : "IQ2";
      clocked_on : "CLK";
      clear : "!RST_B";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00293749;
      rise_capacitance : 0.00293749;
      fall_capacitance : 0.00292845;
      internal_power () {
        when : "!RST_B|(!((IQ2)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.02076, 0.0207194, 0.0207197");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0256577, 0.0256085, 0.0255919");
        }
      }
      internal_power () {
        when : "!(!RST_B|(!((IQ2)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0256577, 0.0256085, 0.0255919");
        }
      }
    }
    pin (RST_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00226704;
      rise_capacitance : 0.00226603;
      fall_capacitance : 0.00226704;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.45" \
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
            "-0.447949" \
          );
        }
      }
    }
    pin (RST_SYNC_B) {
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
            "0.2375, 0.26387, 0.33385", \
            "0.27498, 0.30137, 0.37134", \
            "0.4014, 0.4277, 0.4977" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03407, 0.05649, 0.1375", \
            "0.03402, 0.05641, 0.13753", \
            "0.0338, 0.0563, 0.1376" \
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
            "0.47621, 0.50438, 0.57092", \
            "0.5121, 0.54027, 0.6068", \
            "0.63468, 0.66285, 0.7294" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03706, 0.05726, 0.11909", \
            "0.03691, 0.05728, 0.1191", \
            "0.03716, 0.05748, 0.11921" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0315328, 0.0315796, 0.0316954", \
            "0.0314891, 0.0315354, 0.03165", \
            "0.0316386, 0.0316868, 0.0317983" \
          );
        }
      }
      internal_power () {
        related_pin : "RST_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.218114, 0.218156, 0.218311", \
            "0.218, 0.218041, 0.218196", \
            "0.21879, 0.218839, 0.219" \
          );
        }
      }
    }
  }
}
