// irqsync_fill_1: filler, 1 site, no logic.
// Behavioural model of the circuit in irqsync_fill_1.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
`timescale 1ns/10ps
`celldefine
module irqsync_fill_1 ();
	specify
	endspecify
endmodule
`endcelldefine
