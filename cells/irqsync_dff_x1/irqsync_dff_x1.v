// irqsync_dff_x1: rising-edge D flip-flop, no reset (single drive). Q <= D at posedge CLK.
// Behavioural model of the circuit in irqsync_dff_x1.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_dff_x1 (Q, CLK, D);
	output Q;
	input CLK, D;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// any timing violation: the state is unknown, as in the kit's flops
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg iq;

	always @(posedge delayed_CLK) iq <= delayed_D;
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) iq <= 1'bx;
`endif
	buf (Q, iq);

	specify
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier, , , delayed_CLK, delayed_D);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall
