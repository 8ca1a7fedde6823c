library (irqsync_rstsync2_h__fast_1p32V_m40C) {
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
  cell (irqsync_rstsync2_h) {
    area : 79.8336;
    cell_leakage_power : 1118.98;
    leakage_power () {
      value : 1314.79;
      when : "!CLK&!RST&!RST_SYNC";
    }
    leakage_power () {
      value : 1304.39;
      when : "!CLK&!RST&RST_SYNC";
    }
    leakage_power () {
      value : 1068.48;
      when : "!CLK&RST&RST_SYNC";
    }
    leakage_power () {
      value : 1001.95;
      when : "CLK&!RST&!RST_SYNC";
    }
    leakage_power () {
      value : 1017.23;
      when : "CLK&!RST&RST_SYNC";
    }
    leakage_power () {
      value : 1007.05;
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
      capacitance : 0.00307989;
      rise_capacitance : 0.00307839;
      fall_capacitance : 0.00307989;
      internal_power () {
        when : "RST|(!((IQ1)^(IQ2)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0188739, 0.0187507, 0.0199667");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0258015, 0.0257549, 0.0266635");
        }
      }
      internal_power () {
        when : "!(RST|(!((IQ1)^(IQ2))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0258015, 0.0257549, 0.0266635");
        }
      }
    }
    pin (RST) {
      direction : "input";
      nextstate_type : "preset";
      capacitance : 0.00898455;
      rise_capacitance : 0.00898455;
      fall_capacitance : 0.00876045;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.190723" \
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
            "-0.188965" \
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
            "0.116647, 0.134497, 0.178437", \
            "0.151283, 0.169063, 0.212963", \
            "0.239393, 0.257513, 0.301763" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02312, 0.03751, 0.0804", \
            "0.02332, 0.03707, 0.08062", \
            "0.02415, 0.03849, 0.08085" \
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
            "0.19907, 0.21749, 0.26215", \
            "0.23566, 0.25409, 0.29876", \
            "0.39971, 0.41827, 0.4628" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03011, 0.04143, 0.08941", \
            "0.02943, 0.04195, 0.08914", \
            "0.03121, 0.04266, 0.08967" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0309133, 0.031122, 0.0312627", \
            "0.0308238, 0.0309656, 0.0311804", \
            "0.0320829, 0.0321532, 0.0322802" \
          );
        }
      }
      internal_power () {
        related_pin : "RST";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.163486, 0.163306, 0.163205", \
            "0.1654, 0.165313, 0.165112", \
            "0.198074, 0.19788, 0.197605" \
          );
        }
      }
    }
  }
}
