library (irqsync_sync2r_x1__slow_1p08V_125C) {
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
  cell (irqsync_sync2r_x1) {
    area : 108.864;
    cell_leakage_power : 3735.47;
    leakage_power () {
      value : 3290.71;
      when : "!CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 4383.94;
      when : "!CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 4295.69;
      when : "!CLK&!D&Q&RESET_B";
    }
    leakage_power () {
      value : 3325.37;
      when : "!CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 4480.95;
      when : "!CLK&D&!Q&RESET_B";
    }
    leakage_power () {
      value : 4392.7;
      when : "!CLK&D&Q&RESET_B";
    }
    leakage_power () {
      value : 2996.47;
      when : "CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 3691.88;
      when : "CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 3679.39;
      when : "CLK&!D&Q&RESET_B";
    }
    leakage_power () {
      value : 3031.12;
      when : "CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 3634.93;
      when : "CLK&D&!Q&RESET_B";
    }
    leakage_power () {
      value : 3622.44;
      when : "CLK&D&Q&RESET_B";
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
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00832017;
      rise_capacitance : 0.00832017;
      fall_capacitance : 0.00829797;
      max_transition : 0.4;
      minimum_period () {
        constraint : 1.26432;
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.11377, 0.5");
        }
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.621501, 0.658203");
        }
      }
      internal_power () {
        when : "!RESET_B|(!((IQ1)^(IQ2)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0108597, 0.0107012, 0.0105818");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0274899, 0.0273054, 0.0271858");
        }
      }
      internal_power () {
        when : "!(!RESET_B|(!((IQ1)^(IQ2))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0653824, 0.0650439, 0.0648866");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.00223128;
      rise_capacitance : 0.00222838;
      fall_capacitance : 0.00223128;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.370312, 0.323437", \
            "0.482812, 0.4375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.328125, 0.279688", \
            "0.435937, 0.3875" \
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
            "-0.335938, -0.304688", \
            "-0.43125, -0.409375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.295312, -0.264062", \
            "-0.3875, -0.3625" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0254871, 0.0253863, 0.0254105");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0288623, 0.0287621, 0.0291009");
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00448325, 0.00438045, 0.00433107");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00614197, 0.00605349, 0.00603486");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00438013, 0.00428014, 0.00423271");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00613576, 0.00604737, 0.00603382");
        }
      }
      internal_power () {
        when : "CLK&!RESET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00448316, 0.00437996, 0.00432931");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0061417, 0.00605226, 0.00603431");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      nextstate_type : "clear";
      capacitance : 0.00220143;
      rise_capacitance : 0.00220143;
      fall_capacitance : 0.00220119;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.672656, 0.649219", \
            "0.786914, 0.764941" \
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
            "-0.67207, -0.648828", \
            "-0.784961, -0.763379" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.36141, 0.5");
        }
      }
      internal_power () {
        when : "!CLK&!IQ1&!IQ2";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0365768, 0.0364506, 0.0362982");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0285052, 0.0284141, 0.0284218");
        }
      }
      internal_power () {
        when : "CLK&!IQ1&!IQ2";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("6.58728e-05, -4.09314e-05, -7.48648e-05");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00703146, 0.00696307, 0.00699342");
        }
      }
      internal_power () {
        when : "!(!IQ1&!IQ2)";
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ2";
      max_capacitance : 0.0432478;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.20193, 0.23755, 0.33847, 0.82365", \
            "0.23908, 0.2747, 0.37684, 0.86201", \
            "0.3437, 0.3793, 0.4813, 0.9664" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.04577, 0.07981, 0.20151, 0.8843", \
            "0.04577, 0.07981, 0.20153, 0.88433", \
            "0.0457, 0.0798, 0.2016, 0.8843" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.20771, 0.24388, 0.32871, 0.64881", \
            "0.24381, 0.27995, 0.36582, 0.68593", \
            "0.3446, 0.3806, 0.4666, 0.7867" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.05107, 0.07744, 0.1522, 0.53872", \
            "0.05102, 0.07742, 0.15208, 0.53873", \
            "0.0508, 0.0773, 0.152, 0.5387" \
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
            "0.53627, 0.57248, 0.65686, 0.97754", \
            "0.57234, 0.60855, 0.69421, 1.01489", \
            "0.70749, 0.7437, 0.83, 1.1507" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.05381, 0.07956, 0.15305, 0.53908", \
            "0.05381, 0.07957, 0.15305, 0.53903", \
            "0.05386, 0.07957, 0.15317, 0.53902" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0171242, 0.017212, 0.0172351, 0.0174226", \
            "0.0167989, 0.0168871, 0.0170557, 0.0172422", \
            "0.0167348, 0.0168253, 0.016975, 0.017158" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0179129, 0.018033, 0.0181065, 0.0182285", \
            "0.0175441, 0.0176636, 0.0178668, 0.01799", \
            "0.0172954, 0.0174039, 0.0176076, 0.0177438" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0765582, 0.0766337, 0.0766612, 0.076869", \
            "0.0764536, 0.0765099, 0.0765858, 0.0767788", \
            "0.077474, 0.0775235, 0.0776591, 0.0778583" \
          );
        }
      }
    }
  }
}
