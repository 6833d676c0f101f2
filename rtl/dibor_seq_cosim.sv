// Sequencer for d_cosim
`timescale 1ns / 1ps

// One input and one output vector keep the port order fixed for every simulator.
module dibor_seq_cosim (
    input  logic [16:0] in_vec,
    output logic [11:0] out_vec
);

  logic [4:0] trim;
  logic [4:0] trim_aon;
  logic       so;
  logic       done;

  dibor_seq sequencer (
      .clk          (in_vec[16]),
      .rst_n_tst    (in_vec[15]),
      .start        (in_vec[14]),
      .tm           (in_vec[13]),
      .select       (in_vec[12]),
      .trip         (in_vec[11]),
      .trip_aon     (in_vec[10]),
      .fuse_code    (in_vec[9:5]),
      .fuse_code_aon(in_vec[4:0]),
      .trim         (trim),
      .trim_aon     (trim_aon),
      .so           (so),
      .done         (done)
  );

  assign out_vec = {trim, trim_aon, so, done};

endmodule
