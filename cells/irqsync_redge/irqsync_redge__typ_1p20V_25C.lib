library (irqsync_redge__typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
  cell (irqsync_redge) {
    area : 114.307;
    cell_leakage_power : 996.29;
    leakage_power () {
      value : 935.673;
      when : "!CLK&!D&!P&!RESET_B";
    }
    leakage_power () {
      value : 1009.74;
      when : "!CLK&!D&!P&RESET_B";
    }
    leakage_power () {
      value : 1062.68;
      when : "!CLK&!D&P&RESET_B";
    }
    leakage_power () {
      value : 999.232;
      when : "!CLK&D&!P&!RESET_B";
    }
    leakage_power () {
      value : 1002.49;
      when : "!CLK&D&!P&RESET_B";
    }
    leakage_power () {
      value : 1055.43;
      when : "!CLK&D&P&RESET_B";
    }
    leakage_power () {
      value : 893.239;
      when : "CLK&!D&!P&!RESET_B";
    }
    leakage_power () {
      value : 972.308;
      when : "CLK&!D&!P&RESET_B";
    }
    leakage_power () {
      value : 1059.62;
      when : "CLK&!D&P&RESET_B";
    }
    leakage_power () {
      value : 956.797;
      when : "CLK&D&!P&!RESET_B";
    }
    leakage_power () {
      value : 960.482;
      when : "CLK&D&!P&RESET_B";
    }
    leakage_power () {
      value : 1047.79;
      when : "CLK&D&P&RESET_B";
    }
    ff (IQ1, IQN1) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    ff (IQ2, IQN2) {
      next_state : "IQ1";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    ff (IQ3, IQN3) {
      next_state : "IQ2";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00294277;
      rise_capacitance : 0.00293291;
      fall_capacitance : 0.00294277;
      max_transition : 0.4;
      minimum_period () {
        constraint : 0.736979;
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.156657, 0.5");
        }
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.368327, 0.5");
        }
      }
      internal_power () {
        when : "!RESET_B|(!(((IQ1&!IQ2))^((IQ2&!IQ3))))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.02886, 0.02877, 0.0287765");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0407459, 0.0407532, 0.0408994");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!(((IQ1&!IQ2))^((IQ2&!IQ3)))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0894868, 0.0894805, 0.0899239");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429371;
      rise_capacitance : 0.0429371;
      fall_capacitance : 0.0346886;
      max_transition : 0.236842;
      /* the setup / hold edges a pulse cannot show: measured on irqsync_togglesync */
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.025, -0.126562", \
            "0.1125, 0.01875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0109375, -0.071875", \
            "0.1375, 0.0671875" \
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
            "0.0390625, 0.142187", \
            "-0.0984375, -0.0046875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.0046875, 0.08125", \
            "-0.13125, -0.059375" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.000653962, 0.00145206, 0.0076139");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0212826, 0.0290371, 0.0571562");
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00145703, -0.001476, -0.00096096");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00448981, 0.00494258, 0.00547916");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00143732, -0.00147007, -0.000944463");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00449489, 0.00496055, 0.00548881");
        }
      }
      internal_power () {
        when : "CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00145306, -0.00147668, -0.000960996");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00448687, 0.00494406, 0.00547914");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.0022689;
      rise_capacitance : 0.0022689;
      fall_capacitance : 0.00226797;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.403125, 0.426563", \
            "0.511523, 0.534961" \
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
            "-0.401465, -0.426367", \
            "-0.509375, -0.532617" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.341781, 0.5");
        }
      }
      internal_power () {
        when : "!CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0295468, 0.0294027, 0.0293435");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0515939, 0.0515309, 0.0516575");
        }
      }
      internal_power () {
        when : "CLK&!IQ1&!IQ2&!IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.000253019, -0.000382187, -0.000331041");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0143334, 0.0142973, 0.0144709");
        }
      }
      internal_power () {
        when : "!(!IQ1&!IQ2&!IQ3)";
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (P) {
      direction : "output";
      function : "(IQ2&!IQ3)";
      max_capacitance : 0.0489039;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.343333, 0.366533, 0.448133, 0.878033", \
            "0.379467, 0.402667, 0.485667, 0.915467", \
            "0.505667, 0.528967, 0.612167, 1.04197" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0283, 0.0573, 0.1697, 0.7701", \
            "0.0283, 0.0573, 0.1698, 0.7701", \
            "0.0283, 0.0573, 0.1697, 0.7701" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.307367, 0.331967, 0.416767, 0.855867", \
            "0.343533, 0.368133, 0.454333, 0.895733", \
            "0.469633, 0.494333, 0.580733, 1.02393" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0382, 0.0678, 0.1808, 0.7874", \
            "0.0382, 0.0678, 0.1808, 0.7875", \
            "0.0382, 0.0677, 0.1808, 0.7875" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.59695, 0.62283, 0.7073, 1.1502", \
            "0.63156, 0.65744, 0.7432, 1.186", \
            "0.75299, 0.77887, 0.8651, 1.308" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02878, 0.05746, 0.16985, 0.7762", \
            "0.02879, 0.05745, 0.16986, 0.7761", \
            "0.02879, 0.05745, 0.16985, 0.7761" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.042139, 0.0422712, 0.0423233, 0.0423768", \
            "0.0419946, 0.0421272, 0.0422764, 0.04233", \
            "0.0421733, 0.0423061, 0.0424774, 0.0425328" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0354025, 0.0354991, 0.0355676, 0.0363552", \
            "0.035266, 0.035363, 0.035534, 0.0361574", \
            "0.0354208, 0.0355201, 0.0356878, 0.0359117" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.194077, 0.194352, 0.194272, 0.1944", \
            "0.193883, 0.194156, 0.194166, 0.194294", \
            "0.194544, 0.194818, 0.19492, 0.195047" \
          );
        }
      }
    }
  }
}
