// irqsync_sync2s_x1: 2-stage synchroniser, asynchronous active-low set. SET_B=0 presets every stage (Q=1) without a clock; else Q = D delayed by 2 rising CLK edges.
// Behavioural model of the circuit in irqsync_sync2s_x1.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
`timescale 1ns/10ps
`celldefine
module irqsync_sync2s_x1 (Q, CLK, D, SET_B);
	output Q;
	input CLK, D, SET_B;
	reg notifier;		// clock or SET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	wire delayed_CLK, delayed_SET_B, delayed_D;
	reg [1:2] q;		// q[1] samples first, q[2] is the last stage

	always @(posedge delayed_CLK or negedge delayed_SET_B)
		if (delayed_SET_B === 1'b0) q <= {2{1'b1}};
		else if (delayed_SET_B !== 1'b1) q <= {2{1'bx}};
		else q <= {delayed_D, q[1]};
	always @(notifier) q <= {2{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
	buf (Q, q[2]);

	specify
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		(negedge SET_B => (Q : 1'b1)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$recrem (posedge SET_B, posedge CLK, 0.0, 0.0, notifier_1, , , delayed_SET_B, delayed_CLK);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge SET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
