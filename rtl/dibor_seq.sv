// Trim sequencer
`timescale 1ns / 1ps

module dibor_seq #(
    parameter int WAIT_CYCLES = 6
) (
    input  logic       clk,
    input  logic       rst_n_tst,
    input  logic       start,
    input  logic       tm,
    input  logic       select,
    input  logic [4:0] fuse_code,
    input  logic [4:0] fuse_code_aon,
    input  logic       trip,
    input  logic       trip_aon,
    output logic [4:0] trim,
    output logic [4:0] trim_aon,
    output logic       so,
    output logic       done
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    DECIDE,
    SHIFT,
    FINISHED
  } state_t;

  state_t state;
  logic [4:0] code;
  logic [4:0] trial_bit;
  logic [2:0] shift_count;
  logic [$clog2(WAIT_CYCLES + 1)-1:0] wait_count;
  logic [1:0] trip_sync;
  logic       target;

  // Synchronise the output of the monitor under search
  // The target is taken at start and held through the search, so the multiplexer ahead of the
  // synchroniser never switches while it samples.
  always_ff @(posedge clk or negedge rst_n_tst) begin
    if (!rst_n_tst) trip_sync <= 2'b00;
    else trip_sync <= {trip_sync[0], target ? trip_aon : trip};
  end

  // Successive approximation, MSB first
  always_ff @(posedge clk or negedge rst_n_tst) begin
    if (!rst_n_tst) begin
      state       <= IDLE;
      target      <= 1'b0;
      code        <= 5'd0;
      trial_bit   <= 5'd0;
      shift_count <= 3'd0;
      wait_count  <= '0;
      so          <= 1'b0;
      done        <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start && tm) begin
            target     <= select;
            code       <= 5'b10000;
            trial_bit  <= 5'b10000;
            wait_count <= '0;
            done       <= 1'b0;
            state      <= SETTLE;
          end
        end

        SETTLE: begin
          wait_count <= wait_count + 1'b1;
          if (wait_count == WAIT_CYCLES[$bits(wait_count)-1:0]) state <= DECIDE;
        end

        // A low trip means reset is asserted, so the trial code trips above the forced rail
        DECIDE: begin
          logic [4:0] kept;
          kept = trip_sync[1] ? code : (code & ~trial_bit);
          wait_count <= '0;
          if (trial_bit[0]) begin
            code        <= kept;
            shift_count <= 3'd0;
            state       <= SHIFT;
          end else begin
            code      <= kept | (trial_bit >> 1);
            trial_bit <= trial_bit >> 1;
            state     <= SETTLE;
          end
        end

        SHIFT: begin
          so          <= code[3'd4 - shift_count];
          shift_count <= shift_count + 1'b1;
          if (shift_count == 3'd4) state <= FINISHED;
        end

        FINISHED: begin
          done <= 1'b1;
          if (!start) state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // Drive the searched code onto its own pins, the fused codes elsewhere
  assign trim     = tm && !target ? code : fuse_code;
  assign trim_aon = tm && target ? code : fuse_code_aon;

endmodule
