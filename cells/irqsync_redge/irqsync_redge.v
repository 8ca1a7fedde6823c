// irqsync_redge: rising-edge detector after a 3-stage synchroniser (reset by RESET_B=0); P = q2 AND NOT q3 is high for one CLK cycle after each rising edge of D.
// Behavioural model of the circuit in irqsync_redge.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
`timescale 1ns/10ps
`celldefine
module irqsync_redge (P, CLK, D, RESET_B);
	output P;
	input CLK, D, RESET_B;
	reg notifier;		// clock or RESET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	wire delayed_CLK, delayed_RESET_B, delayed_D;
	reg [1:3] q;		// q[1] samples first, q[3] is the last stage

	always @(posedge delayed_CLK or negedge delayed_RESET_B)
		if (delayed_RESET_B === 1'b0) q <= {3{1'b0}};
		else if (delayed_RESET_B !== 1'b1) q <= {3{1'bx}};
		else q <= {delayed_D, q[1:2]};
	always @(notifier) q <= {3{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
	wire q3_b;
	not (q3_b, q[3]);
	and (P, q[2], q3_b);

	specify
		(posedge CLK => (P : D)) = (0.0, 0.0);
		(negedge RESET_B => (P : 1'b0)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier_1, , , delayed_RESET_B, delayed_CLK);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
