// ------------------------------------------------------------------
// annex_ref.sv  Behavioural reference of the calibration sequence
// ------------------------------------------------------------------
//
// Written from the sequence, not from the RTL: a cycle count n from the
// start edge, with the phases placed by arithmetic. Outputs are what
// annex_fsm must show in each cycle.
//
//   sampling     the sequencer sees en (or vok) high at edge k when it
//                was high at edge k-2 and never low from then on (two
//                flops, the first cleared by any low)
//   n = 0..7     settling at trial 10000, legs on
//   n = 8..22    bit b = 4 - (n-8)/3; the third cycle of each bit has
//                cmp_clk high; cmp is read at the edge that ends it
//   n = 23       final trial, legs still on
//   n = 24       done, legs off, code takes the trial, disarmed
//   vok          not seen high: a running search is abandoned (trial back
//                to code, legs and comparator clock off) and the next one
//                waits; once disarmed after done, vok is ignored
//   hi, hs       hi is seen as en is; completed is set when a search
//                reaches n = 24 and cleared only by por_n. After each edge
//                hs = (hi as seen before the edge) & completed & no search
//                running after it: low on the edge a search starts, low
//                through it, high again on the edge it completes

`timescale 1ns/1ps

module annex_ref (
  input  logic       clk,
  input  logic       en,
  input  logic       por_n,
  input  logic       vok,
  input  logic       cmp,
  input  logic       hi,
  output logic [4:0] code,
  output logic [4:0] trial,
  output logic       done,
  output logic       cmp_clk,
  output logic       legs_on,
  output logic       hs
);

  localparam int N_SETTLE = 8;
  localparam int N_PER_BIT = 3;
  localparam int N_BITS = 5;
  localparam int N_FIRST = N_SETTLE;                      // first trial cycle
  localparam int N_FINAL = N_SETTLE + N_PER_BIT * N_BITS;  // 23
  localparam int N_DONE  = N_FINAL + 1;                   // 24

  bit         high_at_edge;   // en high at the last edge
  bit         low_since;      // en low at some time since the last edge
  bit         seen;           // en as the sequencer sees it
  bit         vok_high_at_edge;
  bit         vok_low_since;
  bit         vok_seen;
  bit         hi_high_at_edge;
  bit         hi_low_since;
  bit         hi_seen;
  bit         completed;
  bit         armed;
  bit         running;
  int         n;
  int         b;
  bit         done_r;

  function automatic bit compare_cycle(input int k);
    return (k >= N_FIRST) && (k < N_FINAL) &&
           ((k - N_FIRST) % N_PER_BIT == N_PER_BIT - 1);
  endfunction

  always @(negedge en) begin
    low_since = 1;
    done_r    = 0;
  end

  always @(negedge vok) vok_low_since = 1;

  always @(negedge hi) hi_low_since = 1;

  always @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      high_at_edge     = 0;
      low_since        = 1;
      seen             = 0;
      vok_high_at_edge = 0;
      vok_low_since    = 1;
      vok_seen         = 0;
      hi_high_at_edge  = 0;
      hi_low_since     = 1;
      hi_seen          = 0;
      completed        = 0;
      hs               = 0;
      armed            = 1;
      running          = 0;
      n                = 0;
      code             = 5'b10000;
      trial            = 5'b10000;
      done_r           = 0;
      cmp_clk          = 0;
      legs_on          = 0;
    end else begin
      // sequencer, with en as seen before this edge
      if (!seen) begin
        armed   = 1;
        running = 0;
        trial   = code;
        done_r  = 0;
        cmp_clk = 0;
        legs_on = 0;
      end else if (!vok_seen && (armed || running)) begin
        armed   = 1;
        running = 0;
        trial   = code;
        cmp_clk = 0;
        legs_on = 0;
      end else if (armed) begin
        armed   = 0;
        running = 1;
        n       = 0;
        trial   = 5'b10000;
        legs_on = 1;
        cmp_clk = 0;
      end else if (running) begin
        if (compare_cycle(n)) begin
          b = N_BITS - 1 - (n - N_FIRST) / N_PER_BIT;
          if (cmp) trial[b] = 1'b0;
          if (b > 0) trial[b-1] = 1'b1;
        end
        n       = n + 1;
        cmp_clk = compare_cycle(n);
        if (n == N_DONE) begin
          running   = 0;
          done_r    = !low_since;   // not set if en fell in this cycle
          code      = trial;
          legs_on   = 0;
          completed = 1;
        end
      end
      // range, with hi as seen before this edge
      hs = hi_seen && completed && !running;
      // en, vok and hi sampling, for the next edge
      seen             = high_at_edge && !low_since;
      high_at_edge     = en;
      low_since        = !en;
      vok_seen         = vok_high_at_edge && !vok_low_since;
      vok_high_at_edge = vok;
      vok_low_since    = !vok;
      hi_seen          = hi_high_at_edge && !hi_low_since;
      hi_high_at_edge  = hi;
      hi_low_since     = !hi;
    end
  end

  assign done = done_r & en;

endmodule
