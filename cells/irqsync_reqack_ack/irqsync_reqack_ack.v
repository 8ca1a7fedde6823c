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
