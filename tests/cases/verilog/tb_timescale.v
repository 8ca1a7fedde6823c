// A user's bench with no `timescale of its own (tests/test_models.py): it must behave the same read
// before or after lib/irqsync.v. Its delays are in the unit the simulator gives it: 1.5 and 0.6 round
// to whole units unless a `timescale from the library leaks in (then they are 1.5 ns and 0.6 ns).
module tb_timescale;
	reg clk = 1'b0, rb = 1'b0, d = 1'b1;
	wire q;
	irqsync_sync2r_x1 u (.Q(q), .CLK(clk), .D(d), .RESET_B(rb));
	always #0.6 clk = ~clk;
	initial begin
		#1.5 rb = 1'b1;
		#4 $display("T %f Q %b", $realtime, q);
		$finish;
	end
endmodule
