library (irqsync_tap__slow_1p08V_125C) {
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
  cell (irqsync_tap) {
    area : 3.6288;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
}
