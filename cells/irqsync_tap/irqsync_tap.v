// irqsync_tap: well and substrate tie, no logic.
// Behavioural model of the circuit in irqsync_tap.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_tap ();
	specify
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall
