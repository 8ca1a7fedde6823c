library (irqsync_rstsync3_h__fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_m40C;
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
  cell (irqsync_rstsync3_h) {
    area : 112.493;
    cell_leakage_power : 1586.21;
    leakage_power () {
      value : 1848.42;
      when : "!CLK&!RST&!RST_SYNC";
    }
    leakage_power () {
      value : 1841.44;
      when : "!CLK&!RST&RST_SYNC";
    }
    leakage_power () {
      value : 1504.22;
      when : "!CLK&RST&RST_SYNC";
    }
    leakage_power () {
      value : 1430.84;
      when : "CLK&!RST&!RST_SYNC";
    }
    leakage_power () {
      value : 1449.55;
      when : "CLK&!RST&RST_SYNC";
    }
    leakage_power () {
      value : 1442.78;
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
    ff (IQ3, IQN3) {
      next_state : "IQ2";
      clocked_on : "CLK";
      preset : "RST";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00312331;
      rise_capacitance : 0.00312331;
      fall_capacitance : 0.0031184;
      internal_power () {
        when : "RST|(!((IQ2)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0259355, 0.0259393, 0.0269021");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0331168, 0.0330376, 0.0337669");
        }
      }
      internal_power () {
        when : "!(RST|(!((IQ2)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0331168, 0.0330376, 0.0337669");
        }
      }
    }
    pin (RST) {
      direction : "input";
      nextstate_type : "preset";
      capacitance : 0.0121223;
      rise_capacitance : 0.0121223;
      fall_capacitance : 0.011643;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.233203" \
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
            "-0.232129" \
          );
        }
      }
    }
    pin (RST_SYNC) {
      direction : "output";
      function : "IQ3";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.1295, 0.14681, 0.19012", \
            "0.16444, 0.18192, 0.22519", \
            "0.2618, 0.2794, 0.323" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02271, 0.03667, 0.07986", \
            "0.02314, 0.03672, 0.07977", \
            "0.024, 0.0376, 0.0802" \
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
            "0.21765, 0.2359, 0.28039", \
            "0.25385, 0.27214, 0.31664", \
            "0.40509, 0.42375, 0.4683" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03008, 0.04167, 0.08929", \
            "0.02964, 0.04193, 0.08914", \
            "0.03045, 0.04265, 0.08943" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.037955, 0.0380757, 0.0381682", \
            "0.0379174, 0.0380551, 0.0381869", \
            "0.0390052, 0.0390713, 0.0391253" \
          );
        }
      }
      internal_power () {
        related_pin : "RST";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.266365, 0.265847, 0.266053", \
            "0.269231, 0.268664, 0.268899", \
            "0.303765, 0.303506, 0.30329" \
          );
        }
      }
    }
  }
}
