// irqsync_sync3s_x2: 3-stage synchroniser, asynchronous active-low set. SET_B=0 presets every stage (Q=1) without a clock; else Q = D delayed by 3 rising CLK edges.
// Behavioural model of the circuit in irqsync_sync3s_x2.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_sync3s_x2 (Q, CLK, D, SET_B);
	output Q;
	input CLK, D, SET_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or SET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg [3:1] q;		// q[1] samples first, q[3] is the last stage

	// SET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, D from $setuphold's
	initial #0 if (SET_B === 1'b0) q = {3{1'b1}};	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge SET_B)
		if (SET_B === 1'b0) q <= {3{1'b1}};
		else if (SET_B !== 1'b1) q <= {3{1'bx}};
		else q <= {q[2:1], delayed_D};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {3{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (Q, q[3]);

	specify
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		(negedge SET_B => (Q : 1'b1)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$recrem (posedge SET_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge SET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall
