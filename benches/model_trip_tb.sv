// Model trim and falling trip
`timescale 1ns / 1ps

module model_trip_tb;

  // trim condition
  real        trim_vdda = 3.3;
  real        trim_vddc = 1.085;
  logic       clk = 1'b0;
  logic       run;
  logic [5:0] search_out;
  wire        trimmed_rst_n;
  logic [4:0] code;

  dibor #(.PARAMETER_FILE("model_params_trim.txt")) trimmed_part (
      .vdda(trim_vdda), .vddc(trim_vddc), .trim(search_out[5:1]), .tm(1'b1), .rst_n(trimmed_rst_n)
  );
  trim_search search (.in_vec({clk, run, trimmed_rst_n}), .out_vec(search_out));

  // the run's corner
  real vdda;
  real vddc = 1.13;
  wire rst_n;

  dibor #(.PARAMETER_FILE("model_params.txt")) judged_part (
      .vdda(vdda), .vddc(vddc), .trim(code), .tm(1'b0), .rst_n(rst_n)
  );

  real trip_v;

  initial begin
    if (!$value$plusargs("vdda=%f", vdda)) $fatal(1, "model_trip_tb: no +vdda=LEVEL");
    code = 5'd31;

    // hold the search at its trial code
    // The fall of run from unknown resets the search, as the bridge's first level does in ngspice.
    run = 1'b0;

    // search as the tester does, once the ready delay has passed
    // The search starts at 20 us, after the model's own ready delay, and decides one bit a clock.
    #20000;
    if (trimmed_rst_n !== 1'b0 && trimmed_rst_n !== 1'b1) $fatal(1, "model_trip_tb: reset unknown");
    if (trimmed_part.ok !== 1'b1) $fatal(1, "model_trip_tb: the ready delay has not passed at 20 us");
    run = 1'b1;
    repeat (5) begin
      #1000 clk = 1'b1;
      #500 clk = 1'b0;
    end
    #500;
    if (search_out[0] !== 1'b1) $fatal(1, "model_trip_tb: the search did not finish");
    code = search_out[5:1];
    $display("model_trip_tb: code %0d", code);

    // fall through the window at 5 mV/us once reset is released
    wait (rst_n === 1'b1);
    while (rst_n === 1'b1 && vddc > 1.0) begin
      #1 vddc -= 5.0e-6;
    end
    if (rst_n !== 1'b0) $fatal(1, "model_trip_tb: no falling trip above 1.0 V");
    trip_v = vddc;
    $display("model_trip_tb: falling trip %.6f V", trip_v);

    $display("model_code = %0d", code);
    $display("model_trip_v = %.6f", trip_v);
    $finish;
  end

endmodule
