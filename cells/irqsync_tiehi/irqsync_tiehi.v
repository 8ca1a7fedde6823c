// irqsync_tiehi: tie-high: L_HI = 1.
// Behavioural model of the circuit in irqsync_tiehi.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
`timescale 1ns/10ps
`celldefine
module irqsync_tiehi (L_HI);
	output L_HI;

	buf (L_HI, 1'b1);

	specify
	endspecify
endmodule
`endcelldefine
