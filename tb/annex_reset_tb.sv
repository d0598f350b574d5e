// ------------------------------------------------------------------
// annex_reset_tb.sv  Power-up reset of annex_fsm with en and hi tied high
// ------------------------------------------------------------------
//
// Power-up as on the chip: en and hi tied high from time 0, por_n and
// vok unknown and then low while the core starts, the comparator latch
// unknown, every register of annex_fsm unknown. por_n rises first and
// vok some cycles later, as the supply detector trips. From 1 ns after
// por_n falls to the end every output is sampled every 50 ns; any x or z
// counts.
// Prints "reset_unknowns = N" and "reset_failures = N" (reset values,
// one calibration after release in the low range, done time, the high
// range from done on, clock gated after done).

`timescale 1ns/1ps

module annex_reset_tb;

  localparam real R_BASE = 15960.0;
  localparam real R_LSB  = 260.0;
  localparam time T_CLK  = 1000;
  localparam int  N_SEARCH = 26;

  logic       clk = 1'b0;
  logic       en;
  logic       por_n;
  logic       vok;
  logic       cmp;
  logic       hi;
  wire  [4:0] code;
  wire  [4:0] trial;
  wire        done;
  wire        cmp_clk;
  wire        legs_on;
  wire        hs;

  real        r_ext = 20700.0;
  bit         sampling = 0;
  int         unknowns = 0;
  int         failures = 0;
  int         gclk_edges = 0;
  int         hs_early = 0;
  time        t0;

  annex_fsm dut (
    .clk (clk), .en (en), .por_n (por_n), .vok (vok), .cmp (cmp), .hi (hi),
    .code (code), .trial (trial), .done (done), .cmp_clk (cmp_clk),
    .legs_on (legs_on), .hs (hs)
  );

  always #(T_CLK/2) clk = ~clk;

  // comparator latch: unknown until its first evaluation
  always @(posedge cmp_clk)
    cmp <= #50 ((R_BASE - R_LSB / 2.0 + R_LSB * trial) > r_ext);

  always @(posedge dut.gclk) gclk_edges++;

  initial begin
    forever begin
      #50;
      if (sampling && (^{code, trial, done, cmp_clk, legs_on, hs}) === 1'bx) begin
        if (unknowns < 10)
          $display("unknown output at %0t ns: code %b trial %b done %b cmp_clk %b legs_on %b hs %b",
                   $time, code, trial, done, cmp_clk, legs_on, hs);
        unknowns++;
      end
      // the high range only once the calibration is done
      if (sampling && hs === 1'b1 && done !== 1'b1) hs_early++;
    end
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  initial begin
    $timeformat(-9, 0, "", 10);
    en    = 1'b1;
    hi    = 1'b1;
    por_n = 1'bx;
    vok   = 1'bx;
    cmp   = 1'bx;
    #3;
    por_n = 1'b0;
    vok   = 1'b0;
    #1;
    sampling = 1;
    #(5 * T_CLK);
    if (code !== 5'b10000 || trial !== 5'b10000 || done !== 1'b0 ||
        legs_on !== 1'b0 || cmp_clk !== 1'b0 || hs !== 1'b0)
      fail("reset values wrong while por_n is low");
    @(posedge clk);
    #(T_CLK/3);
    por_n = 1'b1;
    repeat (5) @(posedge clk);
    #(T_CLK/3);
    if (legs_on !== 1'b0 || done !== 1'b0 || trial !== 5'b10000)
      fail("search started before vok");
    vok = 1'b1;
    @(posedge clk);
    t0 = $time;
    while (done !== 1'b1 && $time - t0 < (N_SEARCH + 10) * T_CLK)
      @(posedge clk or posedge done);
    if (done !== 1'b1)
      fail("done never rose after reset");
    else if ($time - t0 != N_SEARCH * T_CLK)
      fail($sformatf("done %0t ns after the first edge, expected %0d cycles",
                     $time - t0, N_SEARCH));
    #(T_CLK/4);
    if (code !== 5'd18)
      fail($sformatf("code %b after reset calibration, expected 10010", code));
    if (hs !== 1'b1)
      fail("hi tied high: hs not high at done");
    repeat (3) @(posedge clk);
    gclk_edges = 0;
    repeat (100) @(posedge clk);
    #(T_CLK/4);
    if (gclk_edges != 0 || done !== 1'b1 || code !== 5'd18 || hs !== 1'b1)
      fail("en and hi tied high: not one calibration with the clock gated, high range after");
    if (hs_early != 0)
      fail($sformatf("hs high before done in %0d samples", hs_early));
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
