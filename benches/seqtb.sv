// Sequencer testbench around the macro model
`timescale 1ns / 1ps

// The runner names the model's parameter file by a define, because Icarus takes a string
// parameter of an instance only as a literal.
`ifndef SEQTB_PARAMETERS
`define SEQTB_PARAMETERS "model/params_typ.txt"
`endif

module seqtb;

  // Tester timing
  // Inputs change a quarter period after the rising edge and outputs are strobed a tenth of a
  // period before the next one, as a 1 MHz tester would drive and read them.
  localparam realtime PERIOD = 1000.0;
  localparam realtime DRIVE = 250.0;
  localparam realtime STROBE = 900.0;
  localparam int WAIT_CYCLES = 6;
  localparam real ALWAYS_ON_RAIL = 3.3;
  localparam real PRODUCTION_RAIL = 1.085;
  localparam real ALWAYS_ON_TRIM_RAIL = 2.8125;
  localparam int SEARCH_CLOCKS = 100;
  localparam int REPORTED = 10;

  // Trip levels
  // Each seed offsets the model's comparator so that the falling trip of code 16 moves by -140 to
  // +130 mV on the core rail, and forces the rail once at the production level and once at a
  // random level of the code range.
  localparam int SEED_COUNT = 10;
  int seeds [SEED_COUNT];

  logic       clk = 1'bx;
  logic       rst_n_tst = 1'bx;
  logic       start = 1'bx;
  logic       tm = 1'bx;
  logic       select = 1'bx;
  logic [4:0] fuse_code = 5'bx;
  logic [4:0] fuse_code_aon = 5'd16;
  logic       trip;
  logic       trip_aon;
  logic [4:0] trim;
  logic [4:0] trim_aon;
  logic       so;
  logic       done;
  real        vdda = 0.0;
  real        vddc = 0.0;

  dibor_seq #(.WAIT_CYCLES(WAIT_CYCLES)) sequencer (
      .clk      (clk),
      .rst_n_tst(rst_n_tst),
      .start    (start),
      .tm           (tm),
      .select       (select),
      .fuse_code    (fuse_code),
      .fuse_code_aon(fuse_code_aon),
      .trip         (trip),
      .trip_aon     (trip_aon),
      .trim         (trim),
      .trim_aon     (trim_aon),
      .so           (so),
      .done         (done)
  );

  dibor #(.PARAMETER_FILE(`SEQTB_PARAMETERS)) macro (
      .vdda (vdda),
      .vddc (vddc),
      .trim (trim),
      .tm   (tm),
      .rst_n(trip)
  );

  // Always-on monitor
  // The model does not hold the always-on monitor yet, so the bench stands in for it: code k falls
  // at 2.40 V plus 25 mV a step plus a seeded offset, with test mode's hysteresis off and a 500 ns
  // response, and aon_ok is high while vdda lies above the trip of the code on trim_aon.
  real aon_offset = 0.0;

  function automatic real aon_trip(input int code);
    aon_trip = 2.40 + 0.025 * code + aon_offset;
  endfunction

  always @(vdda or trim_aon or aon_offset)
    trip_aon <= #500 (^trim_aon === 1'bx) ? 1'bx : vdda > aon_trip(int'(trim_aon));

  int failures = 0;
  int unknown_outputs = 0;
  bit reset_seen = 1'b0;
  int strobes = 0;

  // Reference sequencer
  // It follows the protocol rather than the RTL: a trial code for each bit from the MSB, held for
  // WAIT_CYCLES + 2 clocks and kept only if the trip level sampled two clocks before the decision
  // shows reset released, then five shift clocks MSB first, and done one clock later.
  localparam int BIT_CLOCKS = WAIT_CYCLES + 2;
  localparam int SHIFT_START = 5 * BIT_CLOCKS + 1;
  localparam int DONE_CLOCK = SHIFT_START + 5;

  int         expect_clock = -1;
  logic       expect_target;
  logic [4:0] expect_code;
  logic       expect_so;
  logic       expect_done;
  logic [1:0] trip_history;
  logic [4:0] expect_trim;
  logic [4:0] expect_trim_aon;

  always @(posedge clk or negedge rst_n_tst) begin
    logic decision;
    int   bit_index;
    if (!rst_n_tst) begin
      expect_clock = -1;
      expect_target = 1'b0;
      expect_code  = 5'd0;
      expect_so    = 1'b0;
      expect_done  = 1'b0;
      trip_history = 2'b00;
    end else begin
      decision     = trip_history[1];
      trip_history = {trip_history[0], expect_target ? trip_aon : trip};
      if (expect_clock < 0) begin
        if (start && tm) begin
          expect_clock = 0;
          expect_target = select;
          expect_code  = 5'b10000;
          expect_done  = 1'b0;
        end
      end else begin
        expect_clock++;
        if (expect_clock <= 5 * BIT_CLOCKS && expect_clock % BIT_CLOCKS == 0) begin
          bit_index = 5 - expect_clock / BIT_CLOCKS;
          if (decision !== 1'b1) expect_code[bit_index] = 1'b0;
          if (bit_index > 0) expect_code[bit_index-1] = 1'b1;
        end else if (expect_clock >= SHIFT_START && expect_clock < DONE_CLOCK) begin
          expect_so = expect_code[4-(expect_clock-SHIFT_START)];
        end else if (expect_clock >= DONE_CLOCK) begin
          expect_done = 1'b1;
          if (!start) expect_clock = -1;
        end
      end
    end
  end

  assign expect_trim = tm && !expect_target ? expect_code : fuse_code;
  assign expect_trim_aon = tm && expect_target ? expect_code : fuse_code_aon;

  // Check every output at every strobe once reset has been asserted
  task automatic check_outputs(input string where);
    if (!reset_seen) return;
    strobes++;
    if ((^{trim, trim_aon, so, done}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= REPORTED)
        $display("seqtb: unknown output at %0t ns (%s): trim %b trim_aon %b so %b done %b", $time,
                 where, trim, trim_aon, so, done);
    end
    if ({trim, trim_aon, so, done} !== {expect_trim, expect_trim_aon, expect_so, expect_done}) begin
      failures++;
      if (failures <= REPORTED)
        $display("seqtb: at %0t ns (%s) trim %b trim_aon %b so %b done %b, expected %b %b %b %b",
                 $time, where, trim, trim_aon, so, done, expect_trim, expect_trim_aon, expect_so,
                 expect_done);
    end
  endtask

  always @(posedge clk) begin
    #(STROBE);
    check_outputs("strobe");
  end

  // Tester steps
  task automatic next_drive;
    @(posedge clk);
    #(DRIVE);
  endtask

  task automatic next_strobe;
    @(posedge clk);
    #(STROBE + 1.0);
  endtask

  task automatic ramp(inout real rail, input real target, input realtime duration);
    real from;
    from = rail;
    for (int step = 1; step <= 20; step++) begin
      #(duration / 20);
      rail = from + (target - from) * step / 20.0;
    end
  endtask

  // Uniform draw from 0 to 1 on the current seed
  int seed_state;

  task automatic draw(output real value);
    value = real'($unsigned($random(seed_state))) / 4294967296.0;
  endtask

  // Static trip code from the model's own parameters
  // It is the highest code whose falling trip lies at or below the rail, or -1 when none does,
  // for which a search can only end at code 0.
  function automatic int static_code(input real rail);
    static_code = -1;
    for (int code = 0; code < 32; code++)
      if (macro.falling_trip(code) <= rail) static_code = code;
  endfunction

  // Static always-on code from the bench's own trip table, -1 when no code trips at or below the rail
  function automatic int static_aon_code(input real rail);
    static_aon_code = -1;
    for (int code = 0; code < 32; code++)
      if (aon_trip(code) <= rail) static_aon_code = code;
  endfunction

  int searches = 0;
  int exact = 0;

  // Search in test mode at a forced rail and compare the shifted code with the static code
  // The five so samples before done rises carry the code, MSB first. The always-on search forces
  // vdda and selects the always-on code; the core search forces vddc.
  task automatic search(input real rail, input string label, input bit always_on);
    logic [4:0] samples;
    bit         busy;
    bit         finished;
    int         expected;
    int         shifted;

    if (always_on) begin
      ramp(vdda, rail, 2000.0);
      expected = static_aon_code(rail);
    end else begin
      ramp(vddc, rail, 2000.0);
      expected = static_code(rail);
    end
    repeat (5) @(posedge clk);
    next_drive();
    tm = 1'b1;
    select = always_on;
    start = 1'b1;
    samples = 5'bx;
    busy = 1'b0;
    finished = 1'b0;
    for (int clock = 0; clock < SEARCH_CLOCKS && !finished; clock++) begin
      next_strobe();
      if (busy && done === 1'b1) finished = 1'b1;
      else begin
        if (done === 1'b0) busy = 1'b1;
        samples = {samples[3:0], so};
      end
    end
    next_drive();
    start = 1'b0;
    select = 1'b0;

    searches++;
    shifted = int'(samples);
    if (!finished || (^samples) === 1'bx) begin
      failures++;
      $display("seqtb: %s, rail %.4f V: no code shifted out within %0d clocks", label, rail,
               SEARCH_CLOCKS);
    end else if (shifted - (expected < 0 ? 0 : expected) > 1
                 || (expected < 0 ? 0 : expected) - shifted > 1) begin
      failures++;
      $display("seqtb: %s, rail %.4f V: shifted code %0d, static code %0d (FAIL)", label, rail,
               shifted, expected);
    end else begin
      if (shifted == (expected < 0 ? 0 : expected)) exact++;
      $display("seqtb: %s, rail %.4f V: shifted code %0d, static code %0d", label, rail, shifted,
               expected);
    end
  endtask

  // Fuse code to the trim pins outside test mode, every code
  // The start input is held high for the second half, which test mode must gate.
  task automatic fuse_sweep(input string label);
    int misses = 0;
    tm = 1'b0;
    for (int code = 0; code < 32; code++) begin
      next_drive();
      fuse_code = code[4:0];
      fuse_code_aon = 5'd31 - code[4:0];
      start = code >= 16;
      @(posedge clk);
      #(STROBE + 1.0);
      if (trim !== code[4:0] || trim_aon !== 5'd31 - code[4:0]) misses++;
    end
    next_drive();
    start = 1'b0;
    failures += misses;
    fuse_code_aon = 5'd16;
    $display("seqtb: %s, fuse codes 0 to 31 on trim and trim_aon with tm = 0: %0d wrong", label,
             misses);
  endtask

  // Asynchronous reset away from the clock edges, held for three clocks
  task automatic pulse_reset(input string label);
    next_drive();
    #100.0;
    rst_n_tst = 1'b0;
    #10.0;
    if (so !== 1'b0 || done !== 1'b0 || trim !== (tm ? 5'd0 : fuse_code)
        || trim_aon !== fuse_code_aon) begin
      failures++;
      $display("seqtb: %s: outputs after reset trim %b trim_aon %b so %b done %b", label, trim,
               trim_aon, so, done);
    end
    repeat (3) next_drive();
    rst_n_tst = 1'b1;
    $display("seqtb: %s: reset pulsed", label);
  endtask

  initial begin
    real shift;
    real rail;
    real value;
    real loaded_offset;

    seeds = '{1001, 1002, 1003, 1004, 1005, 1006, 1007, 1008, 1009, 1010};
    wait (macro.loaded);
    loaded_offset = macro.offset;

    // Power-on with every input unknown
    // The tester first asserts reset in test mode while the clock, start and the fuse pins are
    // still unknown, and every output must be known from then on.
    $display("seqtb: power-on, inputs unknown");
    #2000.0;
    rst_n_tst = 1'b0;
    tm = 1'b1;
    reset_seen = 1'b1;
    for (int step = 0; step < 6; step++) begin
      #500.0;
      check_outputs("power-on, clock unknown");
    end
    clk = 1'b0;
    fork
      forever begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
      end
    join_none

    // Always-on rail up, then the core rail forced to the production level
    $display("seqtb: rails up");
    ramp(vdda, ALWAYS_ON_RAIL, 10000.0);
    ramp(vddc, PRODUCTION_RAIL, 5000.0);
    next_drive();
    start = 1'b0;
    fuse_code = 5'd0;
    repeat (3) next_drive();
    rst_n_tst = 1'b1;
    repeat (40) @(posedge clk);

    // Fuse code outside test mode
    fuse_sweep("after reset");

    // Searches at seeded trip levels
    for (int index = 0; index < SEED_COUNT; index++) begin
      // The first two draws after seeding follow the seed almost linearly, so they are dropped.
      seed_state = seeds[index];
      repeat (3) draw(value);
      shift = -0.140 + 0.270 * value;
      macro.offset = loaded_offset + shift * macro.tap_ratio[16];
      ->macro.update;
      draw(value);
      rail = macro.falling_trip(0) - 0.015
             + (macro.falling_trip(31) - macro.falling_trip(0) + 0.030) * value;
      $display("seqtb: seed %0d, code 16 moved %.1f mV, code 0 falls at %.4f V, code 31 at %.4f V",
               seeds[index], shift * 1000.0, macro.falling_trip(0), macro.falling_trip(31));
      search(PRODUCTION_RAIL, $sformatf("seed %0d", seeds[index]), 1'b0);
      search(rail, $sformatf("seed %0d", seeds[index]), 1'b0);
    end

    // Always-on searches at seeded trip levels, core rail at the production level
    // Each seed moves the always-on trips by -350 to +350 mV, so the searches reach both ends
    // of the code range.
    for (int index = 0; index < SEED_COUNT; index++) begin
      seed_state = seeds[index] + 1000;
      repeat (3) draw(value);
      aon_offset = -0.350 + 0.700 * value;
      $display("seqtb: seed %0d, always-on code 16 falls at %.4f V", seeds[index] + 1000,
               aon_trip(16));
      search(ALWAYS_ON_TRIM_RAIL, $sformatf("always-on seed %0d", seeds[index] + 1000), 1'b1);
    end
    aon_offset = 0.0;
    ramp(vdda, ALWAYS_ON_RAIL, 2000.0);

    // Rails beyond the code range
    macro.offset = loaded_offset;
    ->macro.update;
    search(macro.falling_trip(0) - 0.050, "below code 0", 1'b0);
    search(macro.falling_trip(31) + 0.050, "above code 31", 1'b0);

    // Reset after a search, a search cut short by reset, then a full search
    pulse_reset("after a search");
    next_drive();
    start = 1'b1;
    repeat (20) next_drive();
    pulse_reset("during a search");
    start = 1'b0;
    search(PRODUCTION_RAIL, "after reset during a search", 1'b0);

    // Fuse code again, with a searched code held inside
    fuse_sweep("after the searches");

    $display("seqtb: %0d searches, %0d exact, %0d strobes checked", searches, exact, strobes);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("seqtb: finished");
    $finish;
  end

endmodule
