// irqsync: merged by irqsync.views.merge from cells/*/*.v

// irqsync_dff_x1: rising-edge D flip-flop, no reset (single drive). Q <= D at posedge CLK.
// Behavioural model of the circuit in irqsync_dff_x1.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_dff_x1 (Q, CLK, D);
	output Q;
	input CLK, D;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// any timing violation: the state is unknown, as in the kit's flops
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg iq;

	always @(posedge delayed_CLK) iq <= delayed_D;
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) iq <= 1'bx;
`endif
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
/* verilator lint_restore */
`resetall

// irqsync_dff_x2: rising-edge D flip-flop, no reset (double drive). Q <= D at posedge CLK.
// Behavioural model of the circuit in irqsync_dff_x2.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_dff_x2 (Q, CLK, D);
	output Q;
	input CLK, D;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// any timing violation: the state is unknown, as in the kit's flops
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg iq;

	always @(posedge delayed_CLK) iq <= delayed_D;
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) iq <= 1'bx;
`endif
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
/* verilator lint_restore */
`resetall

// irqsync_fill_1: filler, 1 site, no logic.
// Behavioural model of the circuit in irqsync_fill_1.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_fill_1 ();
	specify
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_fill_2: filler, 2 sites, no logic.
// Behavioural model of the circuit in irqsync_fill_2.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_fill_2 ();
	specify
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_fill_4: filler, 4 sites, no logic.
// Behavioural model of the circuit in irqsync_fill_4.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_fill_4 ();
	specify
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_fill_8: filler, 8 sites, no logic.
// Behavioural model of the circuit in irqsync_fill_8.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_fill_8 ();
	specify
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_redge: rising-edge detector after a 3-stage synchroniser (reset by RESET_B=0); P = q2 AND NOT q3 is high for one CLK cycle after each rising edge of D.
// Behavioural model of the circuit in irqsync_redge.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_redge (P, CLK, D, RESET_B);
	output P;
	input CLK, D, RESET_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or RESET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg [3:1] q;		// q[1] samples first, q[3] is the last stage

	// RESET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, D from $setuphold's
	initial #0 if (RESET_B === 1'b0) q = {3{1'b0}};	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge RESET_B)
		if (RESET_B === 1'b0) q <= {3{1'b0}};
		else if (RESET_B !== 1'b1) q <= {3{1'bx}};
		else q <= {q[2:1], delayed_D};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {3{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	wire q3_b;
	not (q3_b, q[3]);
	and (P, q[2], q3_b);

	specify
		(posedge CLK => (P : D)) = (0.0, 0.0);
		(negedge RESET_B => (P : 1'b0)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_reqack_ack: acknowledge side of the four-phase req/ack pair (reset by RESET_B=0): REQ (from the other clock) is synchronised by 2 stages, ACK is a third flop (follows REQ), VALID = q2 AND NOT ACK is high for one CLK cycle per new request.
// Behavioural model of the circuit in irqsync_reqack_ack.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_reqack_ack (ACK, VALID, CLK, REQ, RESET_B);
	output ACK, VALID;
	input CLK, REQ, RESET_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or RESET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_REQ;
	reg [3:1] q;		// q[1] samples REQ first, q[3] = ACK

	// RESET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, REQ from $setuphold's
	initial #0 if (RESET_B === 1'b0) q = {3{1'b0}};	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge RESET_B)
		if (RESET_B === 1'b0) q <= {3{1'b0}};
		else if (RESET_B !== 1'b1) q <= {3{1'bx}};
		else q <= {q[2:1], delayed_REQ};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {3{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	wire q3_b;
	buf (ACK, q[3]);
	not (q3_b, q[3]);
	and (VALID, q[2], q3_b);

	specify
		(posedge CLK => (ACK +: REQ)) = (0.0, 0.0);
		(posedge CLK => (VALID : REQ)) = (0.0, 0.0);
		(negedge RESET_B => (ACK : 1'b0)) = (0.0, 0.0);
		(negedge RESET_B => (VALID : 1'b0)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge REQ, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_REQ);
		$setuphold (posedge CLK, negedge REQ, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_REQ);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_reqack_req: request side of the four-phase req/ack pair (reset by RESET_B=0): REQ is a flop of SEND; ACK (from the other clock) is synchronised by 2 stages to ACK_S.
// Behavioural model of the circuit in irqsync_reqack_req.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// The sender's next-state logic is outside the cell: SEND = ~ACK_S & (REQ | start).
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_reqack_req (REQ, ACK_S, CLK, SEND, ACK, RESET_B);
	output REQ, ACK_S;
	input CLK, SEND, ACK, RESET_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or RESET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold violation of ACK at stage 1: it goes metastable and resolves
				// to 0 or 1 (the chain exists to absorb this), stage 2 is unharmed
	reg notifier_s;		// setup/hold violation of SEND (a synchronous input): REQ is unknown
	reg notifier_r;		// recovery/removal violation of RESET_B: stage 1 random, REQ unknown
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_SEND, delayed_ACK;
	reg [2:1] a;		// the ACK synchroniser: a[1] samples ACK, a[2] = ACK_S
	reg r;			// the REQ flop

	// RESET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, SEND, ACK from $setuphold's
	initial #0 if (RESET_B === 1'b0) {a, r} = 3'b000;	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge RESET_B)
		if (RESET_B === 1'b0) {a, r} <= 3'b000;
		else if (RESET_B !== 1'b1) {a, r} <= 3'bxxx;
		else {a, r} <= {a[1], delayed_ACK, delayed_SEND};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) {a, r} <= 3'bxxx;
	always @(notifier_1) a[1] <= ^$random;	// a random bit
	always @(notifier_s) r <= 1'bx;
	always @(notifier_r) begin a[1] <= ^$random; r <= 1'bx; end
`endif
	buf (REQ, r);
	buf (ACK_S, a[2]);

	specify
		(posedge CLK => (REQ +: SEND)) = (0.0, 0.0);
		(posedge CLK => (ACK_S +: ACK)) = (0.0, 0.0);
		(negedge RESET_B => (REQ : 1'b0)) = (0.0, 0.0);
		(negedge RESET_B => (ACK_S : 1'b0)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge SEND, 0.0, 0.0, notifier_s, , , delayed_CLK, delayed_SEND);
		$setuphold (posedge CLK, negedge SEND, 0.0, 0.0, notifier_s, , , delayed_CLK, delayed_SEND);
		$setuphold (posedge CLK, posedge ACK, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_ACK);
		$setuphold (posedge CLK, negedge ACK, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_ACK);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier_r);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_rstsync2_h: reset synchroniser, active high. RST=1 asserts RST_SYNC=1 at once (no clock); after RST falls, RST_SYNC falls on the 2nd rising CLK edge.
// Behavioural model of the circuit in irqsync_rstsync2_h.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_rstsync2_h (RST_SYNC, CLK, RST);
	output RST_SYNC;
	input CLK, RST;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or RST pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	reg [2:1] q;		// q[1] samples first, q[2] is the last stage

	// CLK, RST raw: no data pin (no $setuphold), and Verilator leaves $recrem's delayed signals undriven
	initial #0 if (RST === 1'b1) q = {2{1'b1}};	// held from time 0: no edge
	always @(posedge CLK or posedge RST)
		if (RST === 1'b1) q <= {2{1'b1}};
		else if (RST !== 1'b0) q <= {2{1'bx}};
		else q <= {q[1], 1'b0};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {2{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (RST_SYNC, q[2]);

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

// irqsync_rstsync2_l: reset synchroniser, active low. RST_B=0 asserts RST_SYNC_B=0 at once (no clock); after RST_B rises, RST_SYNC_B rises on the 2nd rising CLK edge.
// Behavioural model of the circuit in irqsync_rstsync2_l.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_rstsync2_l (RST_SYNC_B, CLK, RST_B);
	output RST_SYNC_B;
	input CLK, RST_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or RST_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	reg [2:1] q;		// q[1] samples first, q[2] is the last stage

	// CLK, RST_B raw: no data pin (no $setuphold), and Verilator leaves $recrem's delayed signals undriven
	initial #0 if (RST_B === 1'b0) q = {2{1'b0}};	// held from time 0: no edge
	always @(posedge CLK or negedge RST_B)
		if (RST_B === 1'b0) q <= {2{1'b0}};
		else if (RST_B !== 1'b1) q <= {2{1'bx}};
		else q <= {q[1], 1'b1};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {2{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (RST_SYNC_B, q[2]);

	specify
		(posedge CLK => (RST_SYNC_B +: 1'b1)) = (0.0, 0.0);
		(negedge RST_B => (RST_SYNC_B : 1'b0)) = (0.0, 0.0);
		$recrem (posedge RST_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge RST_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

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

// irqsync_rstsync3_l: reset synchroniser, active low. RST_B=0 asserts RST_SYNC_B=0 at once (no clock); after RST_B rises, RST_SYNC_B rises on the 3rd rising CLK edge.
// Behavioural model of the circuit in irqsync_rstsync3_l.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_rstsync3_l (RST_SYNC_B, CLK, RST_B);
	output RST_SYNC_B;
	input CLK, RST_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or RST_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	reg [3:1] q;		// q[1] samples first, q[3] is the last stage

	// CLK, RST_B raw: no data pin (no $setuphold), and Verilator leaves $recrem's delayed signals undriven
	initial #0 if (RST_B === 1'b0) q = {3{1'b0}};	// held from time 0: no edge
	always @(posedge CLK or negedge RST_B)
		if (RST_B === 1'b0) q <= {3{1'b0}};
		else if (RST_B !== 1'b1) q <= {3{1'bx}};
		else q <= {q[2:1], 1'b1};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {3{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (RST_SYNC_B, q[3]);

	specify
		(posedge CLK => (RST_SYNC_B +: 1'b1)) = (0.0, 0.0);
		(negedge RST_B => (RST_SYNC_B : 1'b0)) = (0.0, 0.0);
		$recrem (posedge RST_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge RST_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_sync2r_x1: 2-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 2 rising CLK edges.
// Behavioural model of the circuit in irqsync_sync2r_x1.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_sync2r_x1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or RESET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg [2:1] q;		// q[1] samples first, q[2] is the last stage

	// RESET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, D from $setuphold's
	initial #0 if (RESET_B === 1'b0) q = {2{1'b0}};	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge RESET_B)
		if (RESET_B === 1'b0) q <= {2{1'b0}};
		else if (RESET_B !== 1'b1) q <= {2{1'bx}};
		else q <= {q[1], delayed_D};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {2{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (Q, q[2]);

	specify
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		(negedge RESET_B => (Q : 1'b0)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_sync2r_x2: 2-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 2 rising CLK edges.
// Behavioural model of the circuit in irqsync_sync2r_x2.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_sync2r_x2 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or RESET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg [2:1] q;		// q[1] samples first, q[2] is the last stage

	// RESET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, D from $setuphold's
	initial #0 if (RESET_B === 1'b0) q = {2{1'b0}};	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge RESET_B)
		if (RESET_B === 1'b0) q <= {2{1'b0}};
		else if (RESET_B !== 1'b1) q <= {2{1'bx}};
		else q <= {q[1], delayed_D};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {2{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (Q, q[2]);

	specify
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		(negedge RESET_B => (Q : 1'b0)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_sync2s_x1: 2-stage synchroniser, asynchronous active-low set. SET_B=0 presets every stage (Q=1) without a clock; else Q = D delayed by 2 rising CLK edges.
// Behavioural model of the circuit in irqsync_sync2s_x1.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_sync2s_x1 (Q, CLK, D, SET_B);
	output Q;
	input CLK, D, SET_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or SET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg [2:1] q;		// q[1] samples first, q[2] is the last stage

	// SET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, D from $setuphold's
	initial #0 if (SET_B === 1'b0) q = {2{1'b1}};	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge SET_B)
		if (SET_B === 1'b0) q <= {2{1'b1}};
		else if (SET_B !== 1'b1) q <= {2{1'bx}};
		else q <= {q[1], delayed_D};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {2{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (Q, q[2]);

	specify
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		(negedge SET_B => (Q : 1'b1)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$recrem (posedge SET_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge SET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_sync2s_x2: 2-stage synchroniser, asynchronous active-low set. SET_B=0 presets every stage (Q=1) without a clock; else Q = D delayed by 2 rising CLK edges.
// Behavioural model of the circuit in irqsync_sync2s_x2.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_sync2s_x2 (Q, CLK, D, SET_B);
	output Q;
	input CLK, D, SET_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or SET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg [2:1] q;		// q[1] samples first, q[2] is the last stage

	// SET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, D from $setuphold's
	initial #0 if (SET_B === 1'b0) q = {2{1'b1}};	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge SET_B)
		if (SET_B === 1'b0) q <= {2{1'b1}};
		else if (SET_B !== 1'b1) q <= {2{1'bx}};
		else q <= {q[1], delayed_D};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {2{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (Q, q[2]);

	specify
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		(negedge SET_B => (Q : 1'b1)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$recrem (posedge SET_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge SET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_sync3r_x1: 3-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 3 rising CLK edges.
// Behavioural model of the circuit in irqsync_sync3r_x1.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_sync3r_x1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or RESET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg [3:1] q;		// q[1] samples first, q[3] is the last stage

	// RESET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, D from $setuphold's
	initial #0 if (RESET_B === 1'b0) q = {3{1'b0}};	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge RESET_B)
		if (RESET_B === 1'b0) q <= {3{1'b0}};
		else if (RESET_B !== 1'b1) q <= {3{1'bx}};
		else q <= {q[2:1], delayed_D};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {3{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (Q, q[3]);

	specify
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		(negedge RESET_B => (Q : 1'b0)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_sync3r_x1_dh: 3-stage synchroniser on two rows (double height, the circuit of irqsync_sync3r_x1), asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 3 rising CLK edges.
// Behavioural model of the circuit in irqsync_sync3r_x1_dh.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_sync3r_x1_dh (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or RESET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg [3:1] q;		// q[1] samples first, q[3] is the last stage

	// RESET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, D from $setuphold's
	initial #0 if (RESET_B === 1'b0) q = {3{1'b0}};	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge RESET_B)
		if (RESET_B === 1'b0) q <= {3{1'b0}};
		else if (RESET_B !== 1'b1) q <= {3{1'bx}};
		else q <= {q[2:1], delayed_D};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {3{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (Q, q[3]);

	specify
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		(negedge RESET_B => (Q : 1'b0)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_sync3r_x2: 3-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 3 rising CLK edges.
// Behavioural model of the circuit in irqsync_sync3r_x2.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_sync3r_x2 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or RESET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg [3:1] q;		// q[1] samples first, q[3] is the last stage

	// RESET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, D from $setuphold's
	initial #0 if (RESET_B === 1'b0) q = {3{1'b0}};	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge RESET_B)
		if (RESET_B === 1'b0) q <= {3{1'b0}};
		else if (RESET_B !== 1'b1) q <= {3{1'bx}};
		else q <= {q[2:1], delayed_D};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {3{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (Q, q[3]);

	specify
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		(negedge RESET_B => (Q : 1'b0)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_sync3s_x1: 3-stage synchroniser, asynchronous active-low set. SET_B=0 presets every stage (Q=1) without a clock; else Q = D delayed by 3 rising CLK edges.
// Behavioural model of the circuit in irqsync_sync3s_x1.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_sync3s_x1 (Q, CLK, D, SET_B);
	output Q;
	input CLK, D, SET_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or SET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg [3:1] q;		// q[1] samples first, q[3] is the last stage

	// SET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, D from $setuphold's
	initial #0 if (SET_B === 1'b0) q = {3{1'b1}};	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge SET_B)
		if (SET_B === 1'b0) q <= {3{1'b1}};
		else if (SET_B !== 1'b1) q <= {3{1'bx}};
		else q <= {q[2:1], delayed_D};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {3{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (Q, q[3]);

	specify
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		(negedge SET_B => (Q : 1'b1)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$recrem (posedge SET_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge SET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_sync3s_x2: 3-stage synchroniser, asynchronous active-low set. SET_B=0 presets every stage (Q=1) without a clock; else Q = D delayed by 3 rising CLK edges.
// Behavioural model of the circuit in irqsync_sync3s_x2.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_sync3s_x2 (Q, CLK, D, SET_B);
	output Q;
	input CLK, D, SET_B;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or SET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_D;
	reg [3:1] q;		// q[1] samples first, q[3] is the last stage

	// SET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, D from $setuphold's
	initial #0 if (SET_B === 1'b0) q = {3{1'b1}};	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge SET_B)
		if (SET_B === 1'b0) q <= {3{1'b1}};
		else if (SET_B !== 1'b1) q <= {3{1'bx}};
		else q <= {q[2:1], delayed_D};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {3{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	buf (Q, q[3]);

	specify
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		(negedge SET_B => (Q : 1'b1)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_D);
		$recrem (posedge SET_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge SET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_tap: well and substrate tie, no logic.
// Behavioural model of the circuit in irqsync_tap.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_tap ();
	specify
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_tiehi: tie-high: L_HI = 1.
// Behavioural model of the circuit in irqsync_tiehi.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_tiehi (L_HI);
	output L_HI;

	buf (L_HI, 1'b1);

	specify
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_tielo: tie-low: L_LO = 0.
// Behavioural model of the circuit in irqsync_tielo.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_tielo (L_LO);
	output L_LO;

	buf (L_LO, 1'b0);

	specify
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall

// irqsync_togglesync: toggle-synchroniser receiver. T passes a 3-stage chain (reset by RESET_B=0); P = q2 XOR q3 is high for one CLK cycle after each toggle of T.
// Behavioural model of the circuit in irqsync_togglesync.cdl, with a specify block for SDF back-annotation
// (delays and limits are 0 here; they come from the SDF). No power pins, as in the kit's models.
// Run in Icarus Verilog 13.0 (with and without -gspecify) and Verilator 5.046 (--binary --timing): README.
`ifndef VERILATOR
`timescale 1ns/10ps
`endif
/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */ /* verilator lint_off SPECIFYIGN */ /* verilator lint_off MULTIDRIVEN */
`celldefine
module irqsync_togglesync (P, CLK, RESET_B, T);
	output P;
	input CLK, RESET_B, T;
	/* verilator lint_off UNDRIVEN */ /* verilator lint_off UNUSEDSIGNAL */	// the timing checks drive the notifiers; Verilator runs none
	reg notifier;		// clock or RESET_B pulse too narrow: every stage is unknown
	reg notifier_1;		// setup/hold or recovery/removal violation at stage 1: it goes metastable and
				// resolves to 0 or 1 (the chain exists to absorb this), later stages are unharmed
	/* verilator lint_on UNDRIVEN */ /* verilator lint_on UNUSEDSIGNAL */
	wire delayed_CLK, delayed_T;
	reg [3:1] q;		// q[1] samples first, q[3] is the last stage

	// RESET_B raw: Verilator leaves $recrem's delayed signals undriven; CLK, T from $setuphold's
	initial #0 if (RESET_B === 1'b0) q = {3{1'b0}};	// held from time 0: no edge
	always @(posedge delayed_CLK or negedge RESET_B)
		if (RESET_B === 1'b0) q <= {3{1'b0}};
		else if (RESET_B !== 1'b1) q <= {3{1'bx}};
		else q <= {q[2:1], delayed_T};
`ifndef VERILATOR	// no timing checks; it would wake these at time 0 (README)
	always @(notifier) q <= {3{1'bx}};
	always @(notifier_1) q[1] <= ^$random;	// a random bit
`endif
	xor (P, q[2], q[3]);

	specify
		(posedge CLK => (P : T)) = (0.0, 0.0);
		(negedge RESET_B => (P : 1'b0)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge T, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_T);
		$setuphold (posedge CLK, negedge T, 0.0, 0.0, notifier_1, , , delayed_CLK, delayed_T);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier_1);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
/* verilator lint_restore */
`resetall
