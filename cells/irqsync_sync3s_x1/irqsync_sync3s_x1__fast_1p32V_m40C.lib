library (irqsync_sync3s_x1__fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_m40C;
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
  cell (irqsync_sync3s_x1) {
    area : 112.493;
    cell_leakage_power : 1646.18;
    leakage_power () {
      value : 1861.02;
      when : "!CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 1772.92;
      when : "!CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 1825.24;
      when : "!CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 1748.72;
      when : "!CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 1693.53;
      when : "!CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 1712.93;
      when : "!CLK&D&Q&SET_B";
    }
    leakage_power () {
      value : 1489.38;
      when : "CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 1711.53;
      when : "CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 1448.67;
      when : "CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 1449.43;
      when : "CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 1632.13;
      when : "CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 1408.72;
      when : "CLK&D&Q&SET_B";
    }
    ff (IQ1, IQN1) {
      next_state : "D";
      clocked_on : "CLK";
      preset : "!SET_B";
    }
    ff (IQ2, IQN2) {
      next_state : "IQ1";
      clocked_on : "CLK";
      preset : "!SET_B";
    }
    ff (IQ3, IQN3) {
      next_state : "IQ2";
      clocked_on : "CLK";
      preset : "!SET_B";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0030698;
      rise_capacitance : 0.00305761;
      fall_capacitance : 0.0030698;
      max_transition : 0.4;
      minimum_period () {
        constraint : 0.484375;
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.112386, 0.5");
        }
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.242432, 0.5");
        }
      }
      internal_power () {
        when : "!SET_B|(!((IQ2)^(IQ3)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0361018, 0.0360983, 0.036935");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0547335, 0.0546661, 0.0565433");
        }
      }
      internal_power () {
        when : "!(!SET_B|(!((IQ2)^(IQ3))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.112627, 0.112475, 0.116723");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0520921;
      rise_capacitance : 0.0520921;
      fall_capacitance : 0.0427156;
      max_transition : 0.190335;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.015625, -0.096875", \
            "0.109375, 0.0453125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.009375, -0.05625", \
            "0.123438, 0.075" \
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
            "0.025, 0.107812", \
            "-0.101562, -0.0359375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.0046875, 0.0640625", \
            "-0.117188, -0.0703125" \
          );
        }
      }
      internal_power () {
        when : "!CLK&SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.000676307, 0.00295601, 0.017546");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0289295, 0.0436344, 0.094968");
        }
      }
      internal_power () {
        when : "!CLK&!SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00194068, -0.00161981, 0.000406905");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00557746, 0.00640072, 0.00851359");
        }
      }
      internal_power () {
        when : "CLK&SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00191525, -0.00162264, 0.000411267");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0055856, 0.00641362, 0.00851587");
        }
      }
      internal_power () {
        when : "CLK&!SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00193307, -0.00161988, 0.0004067");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00557094, 0.00640158, 0.00851345");
        }
      }
    }
    pin (SET_B) {
      direction : "input";
      nextstate_type : "preset";
      capacitance : 0.00240225;
      rise_capacitance : 0.00240225;
      fall_capacitance : 0.0024007;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.256641, 0.303516", \
            "0.341602, 0.388477" \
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
            "-0.255371, -0.301855", \
            "-0.340039, -0.388184" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.246908, 0.5");
        }
      }
      internal_power () {
        when : "!CLK&IQ1&IQ2&IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.048533, 0.0483773, 0.0491065");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0720917, 0.0722292, 0.0739418");
        }
      }
      internal_power () {
        when : "CLK&IQ1&IQ2&IQ3";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.000441772, -0.000559592, 0.000199071");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0170141, 0.0171974, 0.0182433");
        }
      }
      internal_power () {
        when : "!(IQ1&IQ2&IQ3)";
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ3";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.160167, 0.177867, 0.223867, 0.434867", \
            "0.194133, 0.211733, 0.259133, 0.470133", \
            "0.292633, 0.310333, 0.357433, 0.568533" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0219, 0.0372, 0.0908, 0.3909", \
            "0.0219, 0.0372, 0.0905, 0.3909", \
            "0.0218, 0.0371, 0.0906, 0.3909" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.129667, 0.146967, 0.189567, 0.371967", \
            "0.163433, 0.180733, 0.224633, 0.407033", \
            "0.260633, 0.278133, 0.322133, 0.504633" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0204, 0.0349, 0.0798, 0.3219", \
            "0.0204, 0.035, 0.0798, 0.3219", \
            "0.0214, 0.0357, 0.0802, 0.322" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.30142, 0.31902, 0.36123, 0.5713", \
            "0.33384, 0.35145, 0.39497, 0.605", \
            "0.4273, 0.44496, 0.48892, 0.699" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.02791, 0.03925, 0.08967, 0.3903", \
            "0.02792, 0.03926, 0.08946, 0.3903", \
            "0.02824, 0.03946, 0.08952, 0.3903" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0397385, 0.0397453, 0.0398441, 0.0400303", \
            "0.0396213, 0.0396282, 0.0399329, 0.0401201", \
            "0.0409175, 0.0409298, 0.0412487, 0.041448" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0379204, 0.0380206, 0.0381695, 0.0383145", \
            "0.0377424, 0.0378412, 0.0382041, 0.0383599", \
            "0.0388006, 0.0388504, 0.0391235, 0.039301" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.29978, 0.299587, 0.298657, 0.298738", \
            "0.299466, 0.299249, 0.298847, 0.298931", \
            "0.303995, 0.30377, 0.303552, 0.303621" \
          );
        }
      }
    }
  }
}
