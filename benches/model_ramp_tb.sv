// Model on a 100 ms always-on ramp
`timescale 1ns / 1ps

module model_ramp_tb;

  localparam real RampTime = 100.0e6;
  localparam real Grid = 100.0;

  real        vdda = 0.0;
  real        vddc = 1.2;
  logic [4:0] trim;
  logic       tm = 1'b0;
  wire        rst_n;

  dibor part (.*);

  int      code;
  int      errors = 0;
  realtime release_time = -1.0;
  realtime expected;
  realtime at_3v = -1.0;
  real     release_vdda;
  logic    should_release;

  initial begin
    if (!$value$plusargs("code=%d", code)) $fatal(1, "model_ramp_tb: no +code=N");
    trim = code[4:0];
    wait (part.loaded);

    // expected release: the rail check passes, then the ready delay, request and output stage
    expected = $ceil(part.rail_level / 3.3 * RampTime / Grid) * Grid + part.ready_delay
               + part.request_release_delay + part.out_release_delay;
    if (part.bias_level > part.rail_level)
      expected = $ceil(part.bias_level / 3.3 * RampTime / Grid) * Grid + part.ready_delay
                 + part.request_release_delay + part.out_release_delay;
    $display("model_ramp_tb: code %0d, release expected at %.3f ms", code, expected / 1.0e6);

    // ramp in 100 ns steps and compare rst_n with the expectation before every step
    for (int step = 1; step <= 1.01 * RampTime / Grid; step++) begin
      #(Grid - 0.001);
      should_release = $realtime > expected;
      if (rst_n !== should_release && !($realtime > expected - Grid && $realtime < expected + Grid)) begin
        if (errors < 10)
          $display("model_ramp_tb: rst_n %b at %.4f ms, vdda %.4f V", rst_n, $realtime / 1.0e6, vdda);
        errors++;
      end
      #0.001 vdda = 3.3 * ((step * Grid > RampTime) ? 1.0 : step * Grid / RampTime);
      if (at_3v < 0.0 && vdda >= 3.0) at_3v = $realtime;
      if (step % 100000 == 0) $display("model_ramp_tb: %.0f ms, vdda %.3f V, rst_n %b", $realtime / 1.0e6, vdda, rst_n);
    end

    if (release_time < 0.0) $fatal(1, "model_ramp_tb: reset was never released");
    $display("model_ramp_tb: released at %.4f ms with vdda %.4f V, %.3f ms before vdda reached 3.0 V",
             release_time / 1.0e6, release_vdda, (at_3v - release_time) / 1.0e6);
    $display("release_ms = %.6f", release_time / 1.0e6);
    $display("release_vdda_v = %.5f", release_vdda);
    $display("valid_us = %.3f", (release_time - at_3v) / 1.0e3);
    $display("wrong_states = %0d", errors);
    $finish;
  end

  // first release
  always @(posedge rst_n)
    if (release_time < 0.0) begin
      release_time = $realtime;
      release_vdda = vdda;
    end

endmodule
