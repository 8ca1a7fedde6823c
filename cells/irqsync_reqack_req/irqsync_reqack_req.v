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
