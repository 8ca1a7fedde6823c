// irqsync_sync2r_x2: 2-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 2 rising CLK edges.
// Behavioural model of the circuit in irqsync_sync2r_x2.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_sync2r_x2 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or RESET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg [2:1] q;		// q[1] samples first, q[2] is the last stage

	// RESET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, D from $setuphold's
	initial #0 if (RESET_B === 1'b0) q = {2{1'b0}};	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge RESET_B)
		if (RESET_B === 1'b0) q <= {2{1'b0}};
		else if (RESET_B !== 1'b1) q <= {2{1'bx}};
		else q <= {q[1], delayed_D};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {2{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (Q, q[2]);

	specify
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		(negedge RESET_B => (Q : 1'b0)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall
