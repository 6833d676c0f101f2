// Production trim search for the benches
`timescale 1ns / 1ps

// The tester's side of the production trim, run under ngspice d_cosim. It keeps the highest code whose
// falling trip is at or below the forced rail, by successive approximation from the top bit: each trial
// code is held for one clock period, and at the next rising edge the trial bit stays set only if reset
// is released. This finds the same code as a scan of all 32 codes while the trip rises with the code,
// and it needs 5 code changes in place of 32.
// One input and one output vector keep the port order fixed for d_cosim.
//   in_vec  = {clk, run, released}
//   out_vec = {code[4:0], done}
module trim_search (
    input  logic [2:0] in_vec,
    output logic [5:0] out_vec
);

  logic       clk;
  logic       run;
  logic       released;
  logic [4:0] code;
  logic [4:0] trial_bit;
  logic       done;

  assign clk      = in_vec[2];
  assign run      = in_vec[1];
  assign released = in_vec[0];
  assign out_vec  = {code, done};

  // Trial code 16 while held, then one decision per clock
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      code      <= 5'b10000;
      trial_bit <= 5'b10000;
      done      <= 1'b0;
    end else if (!done) begin
      logic [4:0] kept;
      kept = released ? code : (code & ~trial_bit);
      if (trial_bit[0]) begin
        code <= kept;
        done <= 1'b1;
      end else begin
        code      <= kept | (trial_bit >> 1);
        trial_bit <= trial_bit >> 1;
      end
    end
  end

endmodule
