// irqsync_tap: well and substrate tie, no logic.
// Behavioural model of the circuit in irqsync_tap.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
`timescale 1ns/10ps
`celldefine
module irqsync_tap ();
	specify
	endspecify
endmodule
`endcelldefine
