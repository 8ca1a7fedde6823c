library (irqsync_reqack_req__slow_1p08V_125C) {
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
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.3");
    index_2 ("0.05, 0.3");
  }
  cell (irqsync_reqack_req) {
    area : 107.05;
    cell_leakage_power : 4889.36;
    leakage_power () {
      value : 4156.19;
      when : "!ACK&!ACK_S&!CLK&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 4958.49;
      when : "!ACK&!ACK_S&!CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 3998.05;
      when : "!ACK&!ACK_S&CLK&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 5180.66;
      when : "!ACK&!ACK_S&CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 4887.55;
      when : "!ACK&ACK_S&!CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5240.44;
      when : "!ACK&ACK_S&CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 4701.12;
      when : "ACK&!ACK_S&!CLK&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 5245.67;
      when : "ACK&!ACK_S&!CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 4542.96;
      when : "ACK&!ACK_S&CLK&!RESET_B&!SEND";
    }
    leakage_power () {
      value : 5263.31;
      when : "ACK&!ACK_S&CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5174.74;
      when : "ACK&ACK_S&!CLK&RESET_B&!SEND";
    }
    leakage_power () {
      value : 5323.1;
      when : "ACK&ACK_S&CLK&RESET_B&!SEND";
    }
    ff (IQ1, IQN1) {
      next_state : "ACK";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    ff (IQ2, IQN2) {
      next_state : "IQ1";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    ff (IQ3, IQN3) {
      next_state : "SEND";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00280176;
      rise_capacitance : 0.00280176;
      fall_capacitance : 0.00275298;
      internal_power () {
        when : "!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0167473, 0.0166878, 0.0165905");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0198541, 0.0199148, 0.0198439");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0198541, 0.0199148, 0.0198439");
        }
      }
    }
    pin (ACK) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0327232;
      rise_capacitance : 0.0327232;
      fall_capacitance : 0.0283153;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.046875" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.0171875" \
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
            "0.06875" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "-0.00625" \
          );
        }
      }
    }
    pin (SEND) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0326797;
      rise_capacitance : 0.0326797;
      fall_capacitance : 0.0282741;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.0421875, -0.15", \
            "0.0984375, -0.0046875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0328125, -0.0515625", \
            "0.171875, 0.090625" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.126562, 0.226562", \
            "0.0203125, 0.101562" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.0015625, 0.090625", \
            "-0.0140625, 0.0734375" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00218146;
      rise_capacitance : 0.00218092;
      fall_capacitance : 0.00218146;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ( \
            "0.628711" \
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
            "-0.627246" \
          );
        }
      }
    }
    pin (ACK_S) {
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
            "0.38595, 0.4266, 0.53588", \
            "0.42442, 0.46507, 0.57435", \
            "0.5657, 0.6063, 0.7156" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.054, 0.08915, 0.21503", \
            "0.054, 0.08919, 0.21503", \
            "0.054, 0.0893, 0.215" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.31262, 0.35448, 0.46072", \
            "0.35101, 0.39287, 0.49911", \
            "0.4912, 0.533, 0.6392" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.05337, 0.08785, 0.19359", \
            "0.05335, 0.08782, 0.19357", \
            "0.0533, 0.0878, 0.1935" \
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
            "0.79474, 0.83866, 0.94659", \
            "0.83224, 0.87617, 0.9841", \
            "0.96935, 1.01324, 1.12117" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.05893, 0.0927, 0.19593", \
            "0.05904, 0.09271, 0.19591", \
            "0.0588, 0.09273, 0.19593" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.025428, 0.0254736, 0.0255651", \
            "0.02537, 0.0254157, 0.0255072", \
            "0.0253029, 0.0253533, 0.0254467" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0246972, 0.0247942, 0.0249297", \
            "0.0246295, 0.0247261, 0.0248614", \
            "0.0244835, 0.0245737, 0.0247059" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.123784, 0.123837, 0.12396", \
            "0.12374, 0.123793, 0.123915", \
            "0.123628, 0.123678, 0.123798" \
          );
        }
      }
    }
    pin (REQ) {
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
            "0.381353, 0.422243, 0.531213", \
            "0.419807, 0.460687, 0.569667", \
            "0.560967, 0.601867, 0.710857" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.05133, 0.08645, 0.21241", \
            "0.05132, 0.08642, 0.2124", \
            "0.05123, 0.08641, 0.21238" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.304823, 0.346743, 0.452263", \
            "0.343227, 0.385137, 0.490657", \
            "0.483437, 0.525297, 0.630757" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.04992, 0.08471, 0.19049", \
            "0.04986, 0.08471, 0.19048", \
            "0.04983, 0.08467, 0.19046" \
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
            "0.78998, 0.83395, 0.94148", \
            "0.82749, 0.87145, 0.97898", \
            "0.96439, 1.00841, 1.11592" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.05519, 0.08959, 0.19281", \
            "0.05514, 0.08957, 0.19279", \
            "0.05528, 0.08955, 0.19282" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0253943, 0.0254408, 0.0255349", \
            "0.0253391, 0.0253856, 0.0254795", \
            "0.0252778, 0.0253298, 0.025425" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0242957, 0.0243975, 0.0245352", \
            "0.0242339, 0.0243354, 0.0244729", \
            "0.0240727, 0.0241695, 0.0243064" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0707632, 0.0708226, 0.0709508", \
            "0.0707265, 0.0707857, 0.070914", \
            "0.0706414, 0.0706971, 0.0708242" \
          );
        }
      }
    }
  }
}
