// irqsync_dff_x2: rising-edge D flip-flop, no reset (double drive). Q <= D at posedge CLK.
// Behavioural model of the circuit in irqsync_dff_x2.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
`timescale 1ns/10ps
`celldefine
module irqsync_dff_x2 (Q, CLK, D);
	output Q;
	input CLK, D;
	reg notifier;		// any timing violation: the state is unknown, as in the kit's flops
	wire delayed_CLK, delayed_D;
	reg iq;

	always @(posedge delayed_CLK) iq <= delayed_D;
	always @(notifier) iq <= 1'bx;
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
