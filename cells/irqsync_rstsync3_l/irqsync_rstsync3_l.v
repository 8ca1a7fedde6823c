// irqsync_rstsync3_l: reset synchroniser, active low. RST_B=0 asserts RST_SYNC_B=0 at once (no clock); after RST_B rises, RST_SYNC_B rises on the 3rd rising CLK edge.
// Behavioural model of the circuit in irqsync_rstsync3_l.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
`timescale 1ns/10ps
`celldefine
module irqsync_rstsync3_l (RST_SYNC_B, CLK, RST_B);
	output RST_SYNC_B;
	input CLK, RST_B;
	reg notifier;		// clock or RST_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	wire delayed_CLK, delayed_RST_B;
	reg [1:3] q;		// q[1] samples first, q[3] is the last stage

	always @(posedge delayed_CLK or negedge delayed_RST_B)
		if (delayed_RST_B === 1'b0) q <= {3{1'b0}};
		else if (delayed_RST_B !== 1'b1) q <= {3{1'bx}};
		else q <= {1'b1, q[1:2]};
	always @(notifier) q <= {3{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
	buf (RST_SYNC_B, q[3]);

	specify
		(posedge CLK => (RST_SYNC_B +: 1'b1)) = (0.0, 0.0);
		(negedge RST_B => (RST_SYNC_B : 1'b0)) = (0.0, 0.0);
		$recrem (posedge RST_B, posedge CLK, 0.0, 0.0, notifier_1, , , delayed_RST_B, delayed_CLK);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge RST_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
