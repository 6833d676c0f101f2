// DIBOR real-number model
`timescale 1ns / 1ps

module dibor #(
    parameter string PARAMETER_FILE = "model_params.txt"
) (
    input  real        vdda,
    input  real        vddc,
    input  logic [4:0] trim,
    input  logic       tm,
    output logic       rst_n
);

  // Parameters of the macro, read from PARAMETER_FILE at time 0. Volts and nanoseconds.
  // A bench may change any of them once `loaded` is set, and the change acts at once. Triggering
  // `update` afterwards is allowed and changes nothing.
  real vref;
  real offset;
  real tap_ratio [32];
  real hysteresis_ratio [32];
  real comp_fall_delay;
  real comp_rise_delay;
  real request_assert_delay;
  real request_release_delay;
  real out_assert_delay;
  real out_release_delay;
  real rail_level;
  real bias_level;
  real ready_delay;
  real hold_level;
  bit  loaded = 1'b0;
  event update;

  // falling and rising trips of a code on the core rail
  function automatic real falling_trip(input int code);
    return (vref + offset) / tap_ratio[code];
  endfunction

  function automatic real rising_trip(input int code, input logic test_mode);
    return test_mode ? falling_trip(code) : (vref + offset) / hysteresis_ratio[code];
  endfunction

  // read the parameter file
  initial begin
    read_parameters(PARAMETER_FILE);
    loaded = 1'b1;
  end

  task automatic read_parameters(input string path);
    int    file;
    int    line_number;
    int    fields;
    int    index;
    int    found;
    real   value;
    string line;
    string name;
    string rest;
    bit    seen_tap [32];
    bit    seen_hysteresis [32];
    string scalars [12];
    bit    seen [12];

    scalars = '{"vref", "offset", "comp_fall_delay", "comp_rise_delay", "request_assert_delay",
                "request_release_delay", "out_assert_delay", "out_release_delay", "rail_level",
                "bias_level", "ready_delay", "hold_level"};
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "dibor: cannot open parameter file %s", path);

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", name) < 1 || name.substr(0, 0) == "#") continue;

      // arrays: name, code, value
      // Anything after the value makes the line unreadable, which also catches a number with a typo.
      if (name == "tap_ratio" || name == "hysteresis_ratio") begin
        fields = $sscanf(line, "%s %d %f %s", name, index, value, rest);
        if (fields != 3 || index < 0 || index > 31 || value <= 0.0)
          $fatal(1, "dibor: %s line %0d unreadable: %s", path, line_number, line);
        if (name == "tap_ratio") begin
          tap_ratio[index] = value;
          seen_tap[index] = 1'b1;
        end else begin
          hysteresis_ratio[index] = value;
          seen_hysteresis[index] = 1'b1;
        end
        continue;
      end

      // scalars: name, value
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields != 2) $fatal(1, "dibor: %s line %0d unreadable: %s", path, line_number, line);
      found = -1;
      foreach (scalars[i])
        if (name == scalars[i]) found = i;
      case (found)
        0:  vref = value;
        1:  offset = value;
        2:  comp_fall_delay = value;
        3:  comp_rise_delay = value;
        4:  request_assert_delay = value;
        5:  request_release_delay = value;
        6:  out_assert_delay = value;
        7:  out_release_delay = value;
        8:  rail_level = value;
        9:  bias_level = value;
        10: ready_delay = value;
        11: hold_level = value;
        default: $fatal(1, "dibor: %s line %0d names no parameter: %s", path, line_number, line);
      endcase
      seen[found] = 1'b1;
    end
    $fclose(file);

    // every parameter must be given
    foreach (scalars[i])
      if (!seen[i]) $fatal(1, "dibor: %s gives no %s", path, scalars[i]);
    for (int code = 0; code < 32; code++)
      if (!seen_tap[code] || !seen_hysteresis[code])
        $fatal(1, "dibor: %s misses the tap ratios of code %0d", path, code);
  endtask

  // comparator on the selected tap
  // The selector takes T(k+3) while low is high outside test mode, so the hysteresis raises only
  // the rising trip. Unknown pins make the decision unknown.
  logic low;
  real  vtap;
  logic below;

  assign vtap  = vddc * ((low === 1'b1 && tm !== 1'b1) ? hysteresis_ratio[trim] : tap_ratio[trim]);
  assign below = !loaded ? 1'b1 : (^{trim, tm}) === 1'bx ? 1'bx : vtap < vref + offset;

  dibor_delay #(.START(1'b1)) comparator (
      .d(below), .rise_delay(comp_fall_delay), .fall_delay(comp_rise_delay), .q(low)
  );

  // ready: rail and bias good, then the settling delay
  // The check drops at once when either fails, as its capacitor is discharged within nanoseconds.
  logic enable;
  logic ok;

  assign enable = loaded && vdda >= rail_level && vdda >= bias_level;

  dibor_delay #(.START(1'b0)) settling (.d(enable), .rise_delay(ready_delay), .fall_delay(0.0), .q(ok));

  // reset request and output stage
  logic request;
  logic drive;

  dibor_delay #(.START(1'b1)) requester (
      .d(low | ~ok), .rise_delay(request_assert_delay), .fall_delay(request_release_delay), .q(request)
  );
  dibor_delay #(.START(1'b0)) output_stage (
      .d(~request), .rise_delay(out_release_delay), .fall_delay(out_assert_delay), .q(drive)
  );

  // core-domain pull-down while the always-on rail is missing
  assign rst_n = (loaded && vdda >= hold_level) ? drive : 1'b0;

endmodule

// Inertial delay with its own rise and fall times
// A change that reverts before its delay has passed never reaches the output.
module dibor_delay #(
    parameter logic START = 1'b0
) (
    input  logic d,
    input  real  rise_delay,
    input  real  fall_delay,
    output logic q
);

  logic heading = START;

  initial q = START;

  always @(d) begin
    if (d !== heading) begin
      disable fork;
      heading = d;
      if (heading !== q)
        fork
          #(heading === 1'b1 ? rise_delay : fall_delay) q = heading;
        join_none
    end
  end

endmodule
