// irqsync_fill_8: filler, 8 sites, no logic.
// Behavioural model of the circuit in irqsync_fill_8.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
`timescale 1ns/10ps
`celldefine
module irqsync_fill_8 ();
	specify
	endspecify
endmodule
`endcelldefine
