// Vector bench for one cell model: each line of +vectors=FILE is "<in bits> <pulse>".
// Per step: apply the inputs with CLK low, print the output (A: no clock yet, so only an
// asynchronous input can have changed it), then give one CLK pulse if pulse=1 and print it again (B).
// hook.vh (written by the test) instantiates the cell: .CLK(clk), its other inputs on in[], its output on out.
`timescale 1ns/10ps
module tb_vectors;
	reg clk = 1'b0;
	reg [1:0] in;			// unknown until the first vector: its first value is an event
	wire out;
	integer fd, n, pulse;
	reg [1023:0] path;

	`include "hook.vh"

	initial begin
		if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
		fd = $fopen(path, "r");
		if (fd == 0) $fatal(1, "cannot open %0s", path);
		n = $fscanf(fd, "%b %d\n", in, pulse);
		while (n == 2) begin
			#1 $display("A %b", out);
			if (pulse) clk = 1'b1;
			#1 $display("B %b", out);
			clk = 1'b0;
			#1 n = $fscanf(fd, "%b %d\n", in, pulse);
		end
		$finish;
	end
endmodule
