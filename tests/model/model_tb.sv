// Model known-answer test
`timescale 1ns / 1ps

module model_tb;

  real        vdda = 0.0;
  real        vddc = 1.2;
  logic [4:0] trim = 5'd16;
  logic       tm = 1'b0;
  wire        rst_n;
  int         errors = 0;

  // falling trip 1.08 V and rising trip 1.11 V at code 16
  dibor #(.PARAMETER_FILE("tests/cases/model/known.txt")) dut (.*);

  task automatic check(input string what, input logic got, input logic expected);
    if (got !== expected) begin
      errors++;
      $display("model_tb: FAIL %s: rst_n %b at %0.1f ns, expected %b", what, got, $realtime, expected);
    end else begin
      $display("model_tb: pass %s", what);
    end
  endtask

  // Move the core rail by one step a nanosecond until it passes a level; return the time of the
  // first step past it
  task automatic sweep_core(input real target, input real step, output realtime passed);
    passed = -1.0;
    while ((step < 0.0) ? vddc > target - 0.01 : vddc < target + 0.01) begin
      #1 vddc += step;
      if (passed < 0.0 && ((step < 0.0) ? vddc < target : vddc > target)) passed = $realtime;
    end
  endtask

  realtime crossed;
  realtime last_fall = -1.0;
  realtime last_rise = -1.0;

  always @(negedge rst_n) last_fall = $realtime;
  always @(posedge rst_n) last_rise = $realtime;

  task automatic check_delay(input string what, input realtime edge_time, input real expected);
    if (edge_time - crossed < expected - 1.0 || edge_time - crossed > expected + 1.0) begin
      errors++;
      $display("model_tb: FAIL %s %0.2f ns after the crossing, expected %0.1f", what, edge_time - crossed,
               expected);
    end else begin
      $display("model_tb: pass %s %0.2f ns after the crossing", what, edge_time - crossed);
    end
  endtask

  initial begin
    // power-up: release 5000 + 2 + 4 ns after the always-on rail reaches 2.7 V
    for (int step = 1; step <= 3300; step++) begin
      #1 vdda = step * 0.001;
      if (step == 2700) crossed = $realtime;
      if (rst_n !== 1'b0) begin
        errors++;
        $display("model_tb: FAIL power-up: rst_n %b at %0.1f ns", rst_n, $realtime);
        break;
      end
    end
    wait (rst_n === 1'b1);
    if ($realtime - crossed < 5005.0 || $realtime - crossed > 5007.0) begin
      errors++;
      $display("model_tb: FAIL power-up release %0.1f ns after 2.7 V, expected 5006", $realtime - crossed);
    end else begin
      $display("model_tb: pass power-up release after %0.1f ns", $realtime - crossed);
    end

    // falling trip: asserted 20 + 1 + 3 ns after the rail passes 1.08 V
    sweep_core(1.08, -1.0e-4, crossed);
    check("asserted below the falling trip", rst_n, 1'b0);
    check_delay("falling trip: asserted", last_fall, 24.0);

    // rising trip with hysteresis: released 30 + 2 + 4 ns after the rail passes 1.11 V
    sweep_core(1.10, 1.0e-4, crossed);
    check("held between the trips", rst_n, 1'b0);
    sweep_core(1.11, 1.0e-4, crossed);
    check("released above the rising trip", rst_n, 1'b1);
    check_delay("rising trip: released", last_rise, 36.0);

    // edge times
    vddc = 1.2;
    #100;
    fork
      begin
        #0.5 vddc = 1.0;
        crossed = $realtime;
      end
      begin
        @(negedge rst_n);
        if ($realtime - crossed < 23.5 || $realtime - crossed > 24.5) begin
          errors++;
          $display("model_tb: FAIL assertion %0.2f ns after the drop, expected 24", $realtime - crossed);
        end else begin
          $display("model_tb: pass assertion after %0.2f ns", $realtime - crossed);
        end
      end
    join
    #100 vddc = 1.2;
    crossed = $realtime;
    @(posedge rst_n);
    if ($realtime - crossed < 35.5 || $realtime - crossed > 36.5) begin
      errors++;
      $display("model_tb: FAIL release %0.2f ns after the rise, expected 36", $realtime - crossed);
    end else begin
      $display("model_tb: pass release after %0.2f ns", $realtime - crossed);
    end

    // test mode: no hysteresis, so the rail just above 1.08 V releases
    #100 tm = 1'b1;
    vddc = 1.0;
    #100 vddc = 1.085;
    #50 check("released just above the falling trip in test mode", rst_n, 1'b1);
    tm = 1'b0;
    vddc = 1.2;

    // droops shorter and longer than the comparator delay
    #100 vddc = 1.0;
    #15 vddc = 1.2;
    #50 check("a 15 ns droop is ignored", rst_n, 1'b1);
    vddc = 1.0;
    #25 vddc = 1.2;
    #10 check("a 25 ns droop asserts", rst_n, 1'b0);
    #100;

    // offset added by a bench: the falling trip of code 16 moves to 1.08 V x 0.7668 / 0.756
    dut.offset += 0.0108;
    ->dut.update;
    #100 check("released before the trip moves", rst_n, 1'b1);
    sweep_core(1.08 * 0.7668 / 0.756, -1.0e-4, crossed);
    check_delay("moved falling trip: asserted", last_fall, 24.0);
    dut.offset -= 0.0108;
    vddc = 1.2;
    #200 check("released with the offset removed", rst_n, 1'b1);

    // always-on rail lost: below the rail level after 1 + 3 ns, below the hold level at once
    vdda = 2.5;
    #3.5 check("held by the ready block only after its delays", rst_n, 1'b1);
    #1 check("asserted when the always-on rail fails", rst_n, 1'b0);
    vdda = 3.3;
    #6000 check("released after the ready delay", rst_n, 1'b1);
    vdda = 1.0;
    #0.1 check("pulled down at once without the always-on rail", rst_n, 1'b0);
    vdda = 3.3;
    #6000;

    // unknown code pins give an unknown decision
    trim = 5'bx0000;
    #100 check("unknown with an unknown code", rst_n, 1'bx);

    if (errors != 0) $fatal(1, "model_tb: %0d failures", errors);
    $display("model_tb: PASS");
    $finish;
  end

endmodule
