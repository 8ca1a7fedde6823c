// SDF back-annotation bench on irqsync_sync2r_x1: prints the CLK->Q and RESET_B->Q delays seen in
// simulation (ps), with the SDF of +sdf=FILE annotated if given.
`timescale 1ns/10ps
module tb_sdf;
	reg clk = 1'b0, d = 1'b0, rb = 1'b0;
	wire q;
	reg [1023:0] path;
	realtime t0;

	irqsync_sync2r_x1 dut (.Q(q), .CLK(clk), .D(d), .RESET_B(rb));

	initial begin
		if ($value$plusargs("sdf=%s", path)) $sdf_annotate(path, tb_sdf);
		#5 rb = 1'b1; d = 1'b1;
		#5 clk = 1'b1; #5 clk = 1'b0;		// stage 1 takes the 1
		#5 clk = 1'b1; t0 = $realtime;		// stage 2 takes it: Q rises
		@(q) $display("CLK_Q_RISE %0.0f", ($realtime - t0) * 1000);
		#5 clk = 1'b0;
		#5 rb = 1'b0; t0 = $realtime;		// asynchronous clear: Q falls
		@(q) $display("RESETB_Q_FALL %0.0f", ($realtime - t0) * 1000);
		#5 $finish;
	end
endmodule
