// irqsync_rstsync3_h: reset synchroniser, active high. RST=1 asserts RST_SYNC=1 at once (no clock); after RST falls, RST_SYNC falls on the 3rd rising CLK edge.
// Behavioural model of the circuit in irqsync_rstsync3_h.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
`timescale 1ns/10ps
`celldefine
module irqsync_rstsync3_h (RST_SYNC, CLK, RST);
	output RST_SYNC;
	input CLK, RST;
	reg notifier;		// clock or RST pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	wire delayed_CLK, delayed_RST;
	reg [1:3] q;		// q[1] samples first, q[3] is the last stage

	always @(posedge delayed_CLK or posedge delayed_RST)
		if (delayed_RST === 1'b1) q <= {3{1'b1}};
		else if (delayed_RST !== 1'b0) q <= {3{1'bx}};
		else q <= {1'b0, q[1:2]};
	always @(notifier) q <= {3{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
	buf (RST_SYNC, q[3]);

	specify
		(posedge CLK => (RST_SYNC +: 1'b0)) = (0.0, 0.0);
		(posedge RST => (RST_SYNC : 1'b1)) = (0.0, 0.0);
		$recrem (negedge RST, posedge CLK, 0.0, 0.0, notifier_1, , , delayed_RST, delayed_CLK);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (posedge RST, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
