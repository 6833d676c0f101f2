// Model trips of every code
`timescale 1ns / 1ps

module model_codes_tb;

  real vdda = 0.0;
  real vddc = 0.0;
  wire rst_n;

  dibor #(.PARAMETER_FILE("model_params.txt")) part (
      .vdda(vdda), .vddc(vddc), .trim(5'd0), .tm(1'b0), .rst_n(rst_n)
  );

  real step;
  real least_step;
  real largest_step;

  initial begin
    wait (part.loaded);

    // list the trips
    for (int code = 0; code < 32; code++)
      $display("model_codes_tb: code %0d falling %.6f V rising %.6f V", code, part.falling_trip(code),
               part.rising_trip(code, 1'b0));

    // steps of the falling trip between adjacent codes
    least_step = 1.0e9;
    largest_step = -1.0e9;
    for (int code = 0; code < 31; code++) begin
      step = part.falling_trip(code + 1) - part.falling_trip(code);
      if (step < least_step) least_step = step;
      if (step > largest_step) largest_step = step;
    end
    $display("least_step_mv = %.4f", least_step * 1000.0);
    $display("largest_step_mv = %.4f", largest_step * 1000.0);
    $finish;
  end

endmodule
