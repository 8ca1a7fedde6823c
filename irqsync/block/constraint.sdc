# irqsync block: one clock; 2 ns, well above the clock-to-Q plus XOR of these paths at the slow corner
set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  0.5 -clock clk [get_ports {din rst_n}]
set_output_delay 0.5 -clock clk [get_ports dout]
set_load 0.005 [all_outputs]
