// irqsync_rstsync3_h: reset synchroniser, active high. RST=1 asserts RST_SYNC=1 at once (no clock); after RST falls, RST_SYNC falls on the 3rd rising CLK edge.
// Behavioural model of the circuit in irqsync_rstsync3_h.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_rstsync3_h (RST_SYNC, CLK, RST);
	output RST_SYNC;
	input CLK, RST;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or RST pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	reg [3:1] q;		// q[1] samples first, q[3] is the last stage

	// CLK, RST raw: no data pin (no $setuphold), and Verilator leaves $recrem's delayed signals undriven
	initial #0 if (RST === 1'b1) q = {3{1'b1}};	// held from time 0: no edge
	always @(posedge CLK or posedge RST)
		if (RST === 1'b1) q <= {3{1'b1}};
		else if (RST !== 1'b0) q <= {3{1'bx}};
		else q <= {q[2:1], 1'b0};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {3{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (RST_SYNC, q[3]);

	specify
		(posedge CLK => (RST_SYNC +: 1'b0)) = (0.0, 0.0);
		(posedge RST => (RST_SYNC : 1'b1)) = (0.0, 0.0);
		$recrem (negedge RST, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (posedge RST, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall
