library (irqsync_sync2s_x2__typ_1p20V_25C) {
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
  cell (irqsync_sync2s_x2) {
    /* setup/hold/recovery/removal measured on irqsync_sync2s_x1: same stage 1 */
    area : 81.648;
    cell_leakage_power : 683.412;
    leakage_power () {
      value : 768.877;
      when : "!CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 701.626;
      when : "!CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 710.467;
      when : "!CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 744.075;
      when : "!CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 614.416;
      when : "!CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 685.659;
      when : "!CLK&D&Q&SET_B";
    }
    leakage_power () {
      value : 727.096;
      when : "CLK&!D&!Q&SET_B";
    }
    leakage_power () {
      value : 659.189;
      when : "CLK&!D&Q&!SET_B";
    }
    leakage_power () {
      value : 657.062;
      when : "CLK&!D&Q&SET_B";
    }
    leakage_power () {
      value : 715.268;
      when : "CLK&D&!Q&SET_B";
    }
    leakage_power () {
      value : 571.98;
      when : "CLK&D&Q&!SET_B";
    }
    leakage_power () {
      value : 645.232;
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
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00292672;
      rise_capacitance : 0.00291316;
      fall_capacitance : 0.00292672;
      max_transition : 0.4;
      minimum_period () {
        constraint : 0.598958;
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.135905, 0.5");
        }
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.303304, 0.5");
        }
      }
      internal_power () {
        when : "!SET_B|(!((IQ1)^(IQ2)))";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0148774, 0.0148345, 0.0148834");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0196328, 0.0196139, 0.0197685");
        }
      }
      internal_power () {
        when : "!(!SET_B|(!((IQ1)^(IQ2))))";
        rise_power (scalar) { values ("0"); }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0587379, 0.0586871, 0.0594352");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0429392;
      rise_capacitance : 0.0429392;
      fall_capacitance : 0.0346117;
      max_transition : 0.237279;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.009375, -0.103125", \
            "0.126562, 0.0421875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.0203125, -0.0515625", \
            "0.146875, 0.084375" \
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
            "0.021875, 0.117188", \
            "-0.114062, -0.0296875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "-0.0140625, 0.0578125", \
            "-0.139063, -0.078125" \
          );
        }
      }
      internal_power () {
        when : "!CLK&SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.000383452, 0.00123377, 0.00729159");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0222722, 0.0299929, 0.0581322");
        }
      }
      internal_power () {
        when : "!CLK&!SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00151452, -0.00147881, -0.000963851");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00448926, 0.00495548, 0.0054821");
        }
      }
      internal_power () {
        when : "CLK&SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.0015058, -0.00147965, -0.000958723");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00449424, 0.0049578, 0.00548668");
        }
      }
      internal_power () {
        when : "CLK&!SET_B";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00150846, -0.00147959, -0.000963911");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.00448433, 0.00495715, 0.00548208");
        }
      }
    }
    pin (SET_B) {
      direction : "input";
      nextstate_type : "preset";
      capacitance : 0.00227826;
      rise_capacitance : 0.00227412;
      fall_capacitance : 0.00227826;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.05, 0.3");
          values ( \
            "0.309375, 0.350391", \
            "0.408984, 0.45" \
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
            "-0.306836, -0.35", \
            "-0.406445, -0.449609" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_2) {
          index_1 ("0.05, 0.3");
          values ("0.310156, 0.5");
        }
      }
      internal_power () {
        when : "!CLK&IQ1&IQ2";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0310909, 0.0309209, 0.0309325");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0460879, 0.0459816, 0.0463006");
        }
      }
      internal_power () {
        when : "CLK&IQ1&IQ2";
        rise_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("-0.00026789, -0.000413956, -0.000301409");
        }
        fall_power (passive_power_3) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.0102512, 0.0102232, 0.010461");
        }
      }
      internal_power () {
        when : "!(IQ1&IQ2)";
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ2";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.21084, 0.22836, 0.27163, 0.44357", \
            "0.24695, 0.26447, 0.30917, 0.48112", \
            "0.3648, 0.3823, 0.4272, 0.5991" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.03241, 0.04569, 0.08839, 0.31433", \
            "0.03241, 0.04569, 0.08847, 0.31431", \
            "0.0324, 0.0457, 0.0885, 0.3143" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.19514, 0.21435, 0.2593, 0.41222", \
            "0.23096, 0.25017, 0.29648, 0.44941", \
            "0.348, 0.3672, 0.4136, 0.5666" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.03711, 0.05067, 0.0877, 0.25634", \
            "0.0371, 0.05066, 0.0876, 0.25635", \
            "0.0373, 0.0508, 0.0878, 0.2564" \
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
            "0.40845, 0.42533, 0.46444, 0.63328", \
            "0.44292, 0.4598, 0.50029, 0.66913", \
            "0.55455, 0.57144, 0.61196, 0.78079" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.03628, 0.04661, 0.08574, 0.31186", \
            "0.03628, 0.04662, 0.08578, 0.31185", \
            "0.03645, 0.04674, 0.08575, 0.31183" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0286212, 0.0286618, 0.0287844, 0.0291276", \
            "0.028455, 0.0284957, 0.0287599, 0.0291024", \
            "0.0286856, 0.0287288, 0.0290441, 0.0293748" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.0277758, 0.0278059, 0.0280298, 0.0283837", \
            "0.0275714, 0.0276014, 0.0279406, 0.0282982", \
            "0.0275563, 0.0275713, 0.0278965, 0.0282737" \
          );
        }
      }
      internal_power () {
        related_pin : "SET_B";
        rise_power (power_3x4) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02, 0.1");
          values ( \
            "0.150954, 0.150851, 0.15044, 0.150656", \
            "0.15071, 0.150584, 0.150335, 0.150532", \
            "0.151703, 0.151579, 0.151158, 0.151358" \
          );
        }
      }
    }
  }
}
