// Model under transmit-burst droops of the core rail
`timescale 1ns / 1ps

module model_burst_tb;

  localparam int Droops = 1000;

  real        vdda = 3.3;
  real        vddc = 1.2;
  logic [4:0] trim;
  logic       tm = 1'b0;
  wire        rst_n;

  dibor part (.*);

  int  code;
  int  seed;
  int  depth_uv;
  int  width;
  int  edge_time;
  int  gap;
  int  below_run;
  int  longest_below;
  int  expected_count = 0;
  int  asserted_count = 0;
  int  missed = 0;
  int  false_count = 0;
  int  stuck = 0;
  int  falls = 0;
  int  falls_in_droops = 0;
  real trip;
  real bottom;
  bit  expected;
  bit  asserted;
  bit  in_droop = 1'b0;
  bit  counting = 1'b0;

  // count every assertion after the power-up release, and those that come during a droop's window
  always @(negedge rst_n) begin
    if (counting) falls++;
    if (in_droop) asserted = 1'b1;
  end

  // Set the rail for one nanosecond and track the time it spends below the falling trip
  task automatic hold_rail(input real level);
    vddc = level;
    if (level < trip) begin
      below_run++;
      if (below_run > longest_below) longest_below = below_run;
    end else begin
      below_run = 0;
    end
    #1;
  endtask

  initial begin
    if (!$value$plusargs("code=%d", code)) $fatal(1, "model_burst_tb: no +code=N");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "model_burst_tb: no +seed=N");
    trim = code[4:0];
    wait (part.loaded);
    trip = part.falling_trip(code);
    $display("model_burst_tb: code %0d, falling trip %.5f V, comparator delay %.3f ns, seed %0d", code, trip,
             part.comp_fall_delay, seed);
    wait (rst_n === 1'b1);
    counting = 1'b1;

    for (int droop = 0; droop < Droops; droop++) begin
      // draw the droop: depth 0 to 300 mV, flat part 10 to 1000 ns, edges 5 to 50 ns, gap 2 to 10 us
      depth_uv  = $unsigned($random(seed)) % 300001;
      width     = 10 + $unsigned($random(seed)) % 991;
      edge_time = 5 + $unsigned($random(seed)) % 46;
      gap       = 2000 + $unsigned($random(seed)) % 8001;
      bottom    = 1.2 - depth_uv * 1.0e-6;

      // drive it in 1 ns steps
      in_droop = 1'b1;
      asserted = 1'b0;
      below_run = 0;
      longest_below = 0;
      for (int t = 1; t <= edge_time; t++) hold_rail(1.2 - (1.2 - bottom) * t / edge_time);
      for (int t = 0; t < width; t++) hold_rail(bottom);
      for (int t = 1; t <= edge_time; t++) hold_rail(bottom + (1.2 - bottom) * t / edge_time);
      hold_rail(1.2);

      // a reset can still come one path delay after the rail recovers
      #(part.comp_fall_delay + part.request_assert_delay + part.out_assert_delay + 5.0);
      in_droop = 1'b0;

      expected = longest_below > part.comp_fall_delay;
      expected_count += expected;
      asserted_count += asserted;
      if (asserted) falls_in_droops++;
      if (expected && !asserted) begin
        missed++;
        $display("model_burst_tb: missed droop %0d: %.1f mV deep, %0d ns below the trip", droop,
                 depth_uv / 1000.0, longest_below);
      end
      if (!expected && asserted) begin
        false_count++;
        $display("model_burst_tb: false reset at droop %0d: %.1f mV deep, %0d ns below the trip", droop,
                 depth_uv / 1000.0, longest_below);
      end

      // reset must be released again before the next droop
      #(gap);
      if (rst_n !== 1'b1) begin
        stuck++;
        $display("model_burst_tb: reset still asserted %0d ns after droop %0d", gap, droop);
        wait (rst_n === 1'b1);
      end
    end

    false_count += falls - falls_in_droops;
    $display("droops = %0d", Droops);
    $display("expected_resets = %0d", expected_count);
    $display("resets = %0d", asserted_count);
    $display("missed_resets = %0d", missed);
    $display("false_resets = %0d", false_count);
    $display("held_resets = %0d", stuck);
    $finish;
  end

endmodule
