// Known-answer test of the benches' trim search
`timescale 1ns / 1ps

// A model trip rises with the code: reset is released while the code is at or below trip_code. For every
// trip_code from -1 (every code trips above the rail) to 31 the search must end with done set and the
// expected code, which is 0 for -1. Prints one line per miss and a PASS or FAIL line at the end.
module trim_search_tb;

  logic clk = 1'b0;
  logic run = 1'b0;
  logic released;
  logic [5:0] out_vec;
  int trip_code;
  int misses = 0;

  trim_search dut (
      .in_vec ({clk, run, released}),
      .out_vec(out_vec)
  );

  assign released = $signed({1'b0, out_vec[5:1]}) <= trip_code;

  initial begin
    for (int k = -1; k < 32; k++) begin
      trip_code = k;
      run = 1'b0;
      #10 run = 1'b1;
      repeat (5) begin
        #5 clk = 1'b1;
        #5 clk = 1'b0;
      end
      #1;
      if (!out_vec[0] || int'(out_vec[5:1]) != (k < 0 ? 0 : k)) begin
        $display("trim_search_tb: trip code %0d gave code %0d, done %0d", k, out_vec[5:1], out_vec[0]);
        misses++;
      end
    end
    if (misses == 0) $display("trim_search_tb: PASS, 33 trip codes");
    else $display("trim_search_tb: FAIL, %0d of 33 trip codes", misses);
    $finish;
  end

endmodule
