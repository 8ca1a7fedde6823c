library (irqsync_rstsync3_l__slow_1p08V_125C) {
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
     edges that switch no output (its when), its fall_power the falling edges, each group the
     mean over the reachable states (stages, inputs) its when holds in.
     Async arcs (clear / preset): the worse of CLK high and CLK low.
     Data and async pins' internal power: the supply energy of the pin's edge, CLK static, per
     when (CLK and async levels for a data pin; for the async pin, where every stage already
     holds the reset value, so that no edge of it switches an output), mean over stored values.
     min_pulse_width: the narrowest full-swing pulse (so at least one ramp, slew / 0.6, wide)
     after which the cell still works: CLK high (rise_constraint) or low (fall_constraint), every
     such phase that wide, a new value reaching the output at its edge within 10 % of its
     settled clock-to-Q; the async pin's active pulse resets every stage (the output then
     follows the cycle model for N - 1 edges). minimum_period: the shortest 50 %-duty clock at
     which the output, D toggling every cycle, holds the cycle model's value 1.1 x the settled
     clock-to-Q after each edge. Both the worse of the capture values and of CLK high / low.
     max_transition (inputs): the slew at which the pin's figure reaches 2x its value at the
     fastest table slew (CLK: clock-to-Q at 5 fF, async pin: its assertion delay at 5 fF, data
     pin: its capacitance), linear between table slews; the top slew where it never does.
     max_capacitance (outputs): the load at which the output's 20-80 % transition (worst input
     slew, every arc) reaches default_max_transition, linear between table loads. */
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
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.005, 0.02, 0.1");
  }
  power_lut_template (power_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.005, 0.02, 0.1");
  }
  power_lut_template (passive_power_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.4");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.3");
    index_2 ("0.05, 0.3");
  }
  lu_table_template (mpw_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.05, 0.3");
  }
  cell (irqsync_rstsync3_l) {
    area : 110.678;
    cell_leakage_power : 5291.71;
    leakage_power () {
      value : 5016.5;
      when : "!CLK&!RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 5483.11;
      when : "!CLK&RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 5499.88;
      when : "!CLK&RST_B&RST_SYNC_B";
    }
    leakage_power () {
      value : 4858.35;
      when : "CLK&!RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 5574.56;
      when : "CLK&RST_B&!RST_SYNC_B";
    }
    leakage_power () {
      value : 5317.88;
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
      capacitance : 0.0028001;
      rise_capacitance : 0.0028001;
      fall_capacitance : 0.00276709;
      max_transition : 0.4;
      minimum_period () {
        constraint : 1.13802;
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.231364, 0.5");
        }
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.566162, 0.632812");
        }
      }
      internal_power () {
        when : "!RST_B|(!((IQ2)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.018766, 0.0186876, 0.0186269");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0287424, 0.0288185, 0.0287606");
        }
      }
      internal_power () {
        when : "!(!RST_B|(!((IQ2)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0469028, 0.0469391, 0.0468618");
        }
      }
    }
    pin (RST_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00217325;
      rise_capacitance : 0.00217325;
      fall_capacitance : 0.00217131;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.694629, 0.678516", \
            "0.811816, 0.795703" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.691992, -0.677051", \
            "-0.809863, -0.793262" \
          );
        }
      }
      timing () {
        related_pin : "RST_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.570785, 0.635352");
        }
      }
      internal_power () {
        when : "!CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0454149, 0.045341, 0.0452225");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0589111, 0.0588687, 0.0587337");
        }
      }
      internal_power () {
        when : "CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.0001287, -0.000196153, -0.000258342");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0116349, 0.0116015, 0.0115875");
        }
      }
      internal_power () {
        when : "!(!IQ1&!IQ2&!IQ3)";
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (RST_SYNC_B) {
      direction : "output";
      function : "IQ3";
      max_capacitance : 0.0406599;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.38112, 0.42203, 0.53001, 1.04683", \
            "0.41834, 0.45925, 0.56849, 1.0853", \
            "0.5593, 0.6002, 0.7098, 1.2266" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.04976, 0.08568, 0.21254, 0.93836", \
            "0.04976, 0.08567, 0.21255, 0.93835", \
            "0.0498, 0.0856, 0.2125, 0.9384" \
          );
        }
      }
      timing () {
        related_pin : "RST_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.79723, 0.84174, 0.94718, 1.4069", \
            "0.8335, 0.87801, 0.98471, 1.4444", \
            "0.97049, 1.015, 1.12211, 1.5818" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.05541, 0.08951, 0.19336, 0.7863", \
            "0.05541, 0.08951, 0.19338, 0.7863", \
            "0.05541, 0.08952, 0.19335, 0.7863" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0251574, 0.025211, 0.0252651, 0.0254124", \
            "0.0250627, 0.0251164, 0.025212, 0.0253595", \
            "0.0249934, 0.0250475, 0.0251561, 0.0253022" \
          );
        }
      }
      internal_power () {
        related_pin : "RST_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.183253, 0.183326, 0.18324, 0.183401", \
            "0.183169, 0.183224, 0.183186, 0.183347", \
            "0.182965, 0.182981, 0.182967, 0.183126" \
          );
        }
      }
    }
  }
}
