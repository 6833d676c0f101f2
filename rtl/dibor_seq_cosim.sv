// Sequencer for d_cosim
`timescale 1ns / 1ps

// One input and one output vector keep the port order fixed for every simulator.
module dibor_seq_cosim (
    input  logic [9:0] in_vec,
    output logic [6:0] out_vec
);

  logic [4:0] trim;
  logic       so;
  logic       done;

  dibor_seq sequencer (
      .clk      (in_vec[9]),
      .rst_n_tst(in_vec[8]),
      .start    (in_vec[7]),
      .tm       (in_vec[6]),
      .trip     (in_vec[5]),
      .fuse_code(in_vec[4:0]),
      .trim     (trim),
      .so       (so),
      .done     (done)
  );

  assign out_vec = {trim, so, done};

endmodule
