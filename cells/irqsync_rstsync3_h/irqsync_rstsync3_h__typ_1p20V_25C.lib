library (irqsync_rstsync3_h__typ_1p20V_25C) {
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
  cell (irqsync_rstsync3_h) {
    area : 112.493;
    cell_leakage_power : 862.847;
    leakage_power () {
      value : 930.975;
      when : "!CLK&!RST&!RST_SYNC";
    }
    leakage_power () {
      value : 926.614;
      when : "!CLK&!RST&RST_SYNC";
    }
    leakage_power () {
      value : 856.272;
      when : "!CLK&RST&RST_SYNC";
    }
    leakage_power () {
      value : 800.949;
      when : "CLK&!RST&!RST_SYNC";
    }
    leakage_power () {
      value : 848.45;
      when : "CLK&!RST&RST_SYNC";
    }
    leakage_power () {
      value : 813.823;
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
      capacitance : 0.00296715;
      rise_capacitance : 0.00296715;
      fall_capacitance : 0.00296378;
      internal_power () {
        when : "RST|(!((IQ2)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.021078, 0.0210134, 0.0210199");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0261122, 0.0260828, 0.026067");
        }
      }
      internal_power () {
        when : "!(RST|(!((IQ2)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0261122, 0.0260828, 0.026067");
        }
      }
    }
    pin (RST) {
      direction : "input";
      nextstate_type : "preset";
      capacitance : 0.0117903;
      rise_capacitance : 0.0117903;
      fall_capacitance : 0.0112127;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.347461" \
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
            "-0.34502" \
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
            "0.19238, 0.21868, 0.28378", \
            "0.22969, 0.25596, 0.32105", \
            "0.3547, 0.3811, 0.4462" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03237, 0.05349, 0.1173", \
            "0.0325, 0.05341, 0.11729", \
            "0.0325, 0.0536, 0.1173" \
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
            "0.31544, 0.34144, 0.40882", \
            "0.35394, 0.37996, 0.44734", \
            "0.49908, 0.5252, 0.5927" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0386, 0.05708, 0.1354", \
            "0.0388, 0.05742, 0.13539", \
            "0.03926, 0.0575, 0.13556" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0305855, 0.0307123, 0.0308934", \
            "0.0305065, 0.0306353, 0.0308164", \
            "0.0304525, 0.0305657, 0.0307376" \
          );
        }
      }
      internal_power () {
        related_pin : "RST";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.207872, 0.20784, 0.207877", \
            "0.209008, 0.208973, 0.20901", \
            "0.217214, 0.217165, 0.217193" \
          );
        }
      }
    }
  }
}
