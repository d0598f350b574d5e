// ------------------------------------------------------------------
// annex_fsm.sv  Start-up SAR calibration of the trim array
// ------------------------------------------------------------------
//
// Cycle n ends at rising clk edge n; edge 0 is the first edge that
// sees en high with por_n high and the sequencer armed.
//
//   edge 0        en_s1 <= 1            synchronizer, first stage
//   edge 1        en_s2 <= 1            synchronizer, second stage
//   edge 2        legs_on <= 1, trial <= 10000      search starts
//                 hs <= 0: the search runs in the low range
//   edges 3..9    settling, 8 cycles at trial 10000 (cycles 2..9)
//   edge 10+3j    trial bit b = 4-j set
//   edge 11+3j    settling, second cycle
//   edge 12+3j    cmp_clk <= 1 for one cycle: comparator evaluates
//   edge 13+3j    cmp read: bit b cleared if cmp = 1; next trial set
//   edge 25       bit 0 decided, final trial on the replica string
//   edge 26       done <= 1, legs off, code <= trial, disarmed;
//                 completed <= 1, hs <= hi_s2 (the high range if asked);
//                 the clock gate closes from edge 27 on
//
// trial drives the replica string; code drives the main string and
// the pins, and holds the last completed code until edge 26. While no
// search runs, trial equals code.
//
// en is a level. done falls at once with en and its register is
// cleared. The sequencer sees en low one or two edges after it falls
// and re-arms: a running search is abandoned and trial returns to the
// last completed code (10000 after reset). A search whose done edge
// (edge 26) comes before en low is seen (en fell in its last cycle) is
// complete: its code is kept, and done stays low. en high again starts
// a new search from 10000. en tied high calibrates once.
//
// vok (supply in range) low aborts a running search as en low does and
// holds off the next one; with en high a new search starts from 10000
// once vok is seen high again. After done, vok is ignored: done and
// code hold through a supply droop. por_n (core lost) clears every
// register.
// cmp = 1 means the replica drop is above the R_ext drop (R too large).
//
// Range. hi (a level) is synchronized on the free-running clk, never on
// the gated one, and hs, the high range, is a flop on clk:
//   hs <= hi_s2 & completed & no search running after the edge
// completed is set by the edge that completes a search (edge 26; also
// when en fell in the last cycle and done stays low) and is cleared
// only by por_n. A search always runs in the low range: hs falls on
// the edge that turns the legs on (edge 2) at the latest and stays low
// until the edge that ends it. After done, hs follows hi whether the
// clock gate is closed (en high) or not (en low): it rises on the third
// edge after hi rises and falls on the second after hi falls. An
// abandoned search (en or vok low) returns hs to hi_s2 & completed;
// vok changes nothing after done; por_n low clears hs at once, and the
// low range holds until the next done.
//
// Reset release is safe by construction: after por_n rises the
// synchronizers hold en_s2, vok_s2 and hi_s2 low for at least two
// edges, so no register but en_s1, vok_s1 and hi_s1 changes in the
// first cycle.

`timescale 1ns/1ps

module annex_fsm (
  input  logic       clk,      // 1 MHz reference clock
  input  logic       en,       // calibration enable, a level
  input  logic       por_n,    // core-alive reset, active low, asynchronous
  input  logic       vok,      // supply in range, asynchronous
  input  logic       cmp,      // 1 = replica drop above R_ext drop
  input  logic       hi,       // high range asked, a level
  output logic [4:0] code,     // last completed code, main string and pins
  output logic [4:0] trial,    // code on trial, replica string
  output logic       done,     // calibration complete
  output logic       cmp_clk,  // comparator clock, one pulse per bit
  output logic       legs_on,  // measurement legs enable
  output logic       hs        // high range on: range switch, Mn2 units, omirror
);

  localparam logic [4:0] CODE_MID = 5'b10000;

  typedef enum logic [2:0] {
    S_IDLE   = 3'd0,   // armed, waiting for en
    S_SETTLE = 3'd1,   // legs on, 8 settling cycles
    S_TRIAL  = 3'd2,   // one bit: set, settle, compare
    S_FINAL  = 3'd3,   // final code settles one cycle
    S_DONE   = 3'd4    // disarmed, clock gated
  } state_t;

  // ---------------- en synchronizer (free-running clock) ----------------
  // The first stage is cleared asynchronously while en is low, so an en
  // low pulse of any width is seen; its release is synchronized by two
  // flops (asynchronous assert, synchronous release).
  logic en_clr_n;
  logic en_s1;
  logic en_s2;

  assign en_clr_n = por_n & en;

  always_ff @(posedge clk or negedge en_clr_n) begin
    if (!en_clr_n) en_s1 <= 1'b0;
    else           en_s1 <= 1'b1;
  end

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) en_s2 <= 1'b0;
    else        en_s2 <= en_s1;
  end

  // ---------------- vok synchronizer, the same way ----------------
  logic vok_clr_n;
  logic vok_s1;
  logic vok_s2;

  assign vok_clr_n = por_n & vok;

  always_ff @(posedge clk or negedge vok_clr_n) begin
    if (!vok_clr_n) vok_s1 <= 1'b0;
    else            vok_s1 <= 1'b1;
  end

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) vok_s2 <= 1'b0;
    else        vok_s2 <= vok_s1;
  end

  // ---------------- hi synchronizer, the same way ----------------
  logic hi_clr_n;
  logic hi_s1;
  logic hi_s2;

  assign hi_clr_n = por_n & hi;

  always_ff @(posedge clk or negedge hi_clr_n) begin
    if (!hi_clr_n) hi_s1 <= 1'b0;
    else           hi_s1 <= 1'b1;
  end

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) hi_s2 <= 1'b0;
    else        hi_s2 <= hi_s1;
  end

  // ---------------- clock gate ----------------
  // Latch transparent while clk is low, so the gated clock never
  // glitches. It opens at once on por_n low and within one cycle of
  // en low (en_s2 falls, gate_off falls, next edge passes).
  logic gate_off;
  logic gate_off_l;
  logic gclk;
  state_t state;

  assign gate_off = (state == S_DONE) & en_s2;

  always_latch begin
    if (!por_n)    gate_off_l = 1'b0;
    else if (!clk) gate_off_l = gate_off;
  end

  assign gclk = clk & ~gate_off_l;

  // ---------------- sequencer ----------------
  logic [2:0] count;        // settling cycles, 0..7
  logic [2:0] bit_index;    // bit under trial, 4..0
  logic [1:0] phase;        // 0 set, 1 settle, 2 compare
  logic       done_q;
  logic       completed;    // a search has completed since por_n

  state_t     state_d;
  logic [2:0] count_d;
  logic [2:0] bit_index_d;
  logic [1:0] phase_d;
  logic [4:0] trial_d;
  logic [4:0] code_d;
  logic       done_d;
  logic       cmp_clk_d;
  logic       legs_on_d;
  logic       completed_d;

  always_comb begin
    state_d     = state;
    count_d     = count;
    bit_index_d = bit_index;
    phase_d     = phase;
    trial_d     = trial;
    code_d      = code;
    done_d      = done_q;

    if (!en_s2) begin
      // en low: re-arm, restore the last completed code, clear done
      state_d = S_IDLE;
      trial_d = code;
      done_d  = 1'b0;
    end else if (!vok_s2 && state != S_DONE) begin
      // supply out of range: abort or hold off the search
      state_d = S_IDLE;
      trial_d = code;
    end else begin
      case (state)
        S_IDLE: begin
          state_d = S_SETTLE;
          count_d = 3'd0;
          trial_d = CODE_MID;
        end
        S_SETTLE: begin
          if (count == 3'd7) begin
            state_d     = S_TRIAL;
            bit_index_d = 3'd4;
            phase_d     = 2'd0;
          end else begin
            count_d = count + 3'd1;
          end
        end
        S_TRIAL: begin
          if (phase != 2'd2) begin
            phase_d = phase + 2'd1;
          end else begin
            if (cmp) trial_d[bit_index] = 1'b0;
            if (bit_index == 3'd0) begin
              state_d = S_FINAL;
            end else begin
              bit_index_d               = bit_index - 3'd1;
              phase_d                   = 2'd0;
              trial_d[bit_index - 3'd1] = 1'b1;
            end
          end
        end
        S_FINAL: begin
          state_d = S_DONE;
          done_d  = 1'b1;
          code_d  = trial;
        end
        default: begin
          // S_DONE and unused encodings: hold, disarmed
          state_d = S_DONE;
        end
      endcase
    end

    cmp_clk_d   = (state_d == S_TRIAL) && (phase_d == 2'd2);
    legs_on_d   = (state_d == S_SETTLE) || (state_d == S_TRIAL) ||
                  (state_d == S_FINAL);
    completed_d = completed || ((state == S_FINAL) && (state_d == S_DONE));
  end

  always_ff @(posedge gclk or negedge por_n) begin
    if (!por_n) begin
      state     <= S_IDLE;
      count     <= 3'd0;
      bit_index <= 3'd4;
      phase     <= 2'd0;
      trial     <= CODE_MID;
      code      <= CODE_MID;
      cmp_clk   <= 1'b0;
      legs_on   <= 1'b0;
      completed <= 1'b0;
    end else begin
      state     <= state_d;
      count     <= count_d;
      bit_index <= bit_index_d;
      phase     <= phase_d;
      trial     <= trial_d;
      code      <= code_d;
      cmp_clk   <= cmp_clk_d;
      legs_on   <= legs_on_d;
      completed <= completed_d;
    end
  end

  // done is set only by a completed search. Its register is cleared
  // asynchronously while en is low, is not set if en went low in the
  // last cycle (en_s1, cleared by any en low since the last edge), and
  // the output is gated by en besides, so it drops at once: a short en
  // low pulse leaves no stale done behind it.
  always_ff @(posedge gclk or negedge en_clr_n) begin
    if (!en_clr_n) done_q <= 1'b0;
    else           done_q <= done_d & en_s1;
  end

  assign done = done_q & en;

  // ---------------- range ----------------
  // A flop on the free-running clk, so hs is glitch-free and moves with
  // hi while the sequencer's clock is gated. completed_d and legs_on_d
  // are the sequencer's next state: they hold while its clock is gated,
  // and on the edge that starts a search (taken by both clocks, the gate
  // being open outside S_DONE) hs falls as legs_on rises.
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) hs <= 1'b0;
    else        hs <= hi_s2 & completed_d & ~legs_on_d;
  end

endmodule
