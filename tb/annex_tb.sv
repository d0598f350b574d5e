// ------------------------------------------------------------------
// annex_tb.sv  Self-checking bench of annex_fsm against annex_ref
// ------------------------------------------------------------------
//
// The comparator answer comes from a model of the two strings:
//   main string     R(code)     = R_BASE + code x R_LSB
//   replica string  R_rep(code) = R(code) - R_LSB/2
//   cmp = 1 when R_rep(trial) > R_ext (equal leg currents), latched on
//   the rising edge of cmp_clk and held (SR latch).
// The main string (code) must hold the last completed code through a
// search; a supply droop (vok low) aborts a search but never touches a
// completed code or done.
// Range rules, checked beside the model: hs is never high while legs_on
// is, nor before a search has completed since por_n; after done, hs
// follows hi within three clock edges, with the sequencer's clock gated
// (en high) or not (en low).
// The expected code of a search is the closed form
//   floor((R_ext - R_rep(0)) / R_LSB), clamped to 0..31.
// Every cycle the outputs of annex_fsm are compared with annex_ref at
// the falling clock edge. Prints "failures = N".

`timescale 1ns/1ps

module annex_tb;

  localparam real R_BASE = 15960.0;     // code 0 below 16 kOhm
  localparam real R_LSB  = 260.0;       // 1.3% of 20 kOhm
  localparam real R_OPEN = 1.0e12;      // pin open
  localparam real R_SHORT = 0.0;        // pin shorted
  localparam time T_CLK  = 1000;        // 1 MHz
  localparam int  N_SEARCH = 26;        // cycles from first en edge to done

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       por_n = 1'b0;
  logic       vok = 1'b0;
  logic       cmp = 1'b0;
  logic       hi = 1'b0;
  wire  [4:0] code;
  wire  [4:0] trial;
  wire        done;
  wire        cmp_clk;
  wire        legs_on;
  wire        hs;
  wire  [4:0] ref_code;
  wire  [4:0] ref_trial;
  wire        ref_done;
  wire        ref_cmp_clk;
  wire        ref_legs_on;
  wire        ref_hs;

  real        r_ext = 20000.0;
  bit         toggle_cmp = 0;   // cmp toggles freely instead of comparing
  bit         check_on = 0;
  int         failures = 0;
  int         checks = 0;
  int         reported = 0;

  annex_fsm dut (
    .clk (clk), .en (en), .por_n (por_n), .vok (vok), .cmp (cmp), .hi (hi),
    .code (code), .trial (trial), .done (done), .cmp_clk (cmp_clk),
    .legs_on (legs_on), .hs (hs)
  );

  annex_ref model (
    .clk (clk), .en (en), .por_n (por_n), .vok (vok), .cmp (cmp), .hi (hi),
    .code (ref_code), .trial (ref_trial), .done (ref_done),
    .cmp_clk (ref_cmp_clk), .legs_on (ref_legs_on), .hs (ref_hs)
  );

  always #(T_CLK/2) clk = ~clk;

  // ---------------- comparator and string model ----------------
  function automatic real r_replica(input logic [4:0] c);
    return R_BASE - R_LSB / 2.0 + R_LSB * c;
  endfunction

  function automatic int expected_code(input real r);
    real x;
    x = (r - r_replica(5'd0)) / R_LSB;
    if (x < 0.0) return 0;
    if (x >= 31.0) return 31;
    return $rtoi(x);   // truncation toward zero = floor for x >= 0
  endfunction

  always @(posedge cmp_clk) begin
    if (!toggle_cmp) cmp <= #50 (r_replica(trial) > r_ext);
  end

  // free toggling, away from the clock edges (edges at 500 + 1000 k)
  initial begin
    #125;
    forever begin
      #250;
      if (toggle_cmp) cmp = ~cmp;
    end
  end

  // ---------------- checks ----------------
  task automatic fail(input string what);
    failures++;
    if (reported < 20) begin
      $display("FAIL at %0t: %s (code %b trial %b done %b cmp_clk %b legs_on %b hs %b; model %b %b %b %b %b %b)",
               $time, what, code, trial, done, cmp_clk, legs_on, hs,
               ref_code, ref_trial, ref_done, ref_cmp_clk, ref_legs_on, ref_hs);
      reported++;
    end
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  // cycle by cycle against the reference model
  always @(negedge clk) begin
    if (check_on) begin
      check({code, trial, done, cmp_clk, legs_on, hs} ===
            {ref_code, ref_trial, ref_done, ref_cmp_clk, ref_legs_on, ref_hs},
            "outputs differ from the reference model");
      if (!legs_on)
        check(trial === code, "trial differs from code with no search running");
    end
  end

  // rule: done drops at once when en falls
  always @(negedge en) begin
    #1;
    if (check_on) check(done === 1'b0, "done still high 1 ns after en fell");
  end

  // rule: the main string holds its code through a search
  logic [4:0] code_at_start;
  always @(posedge legs_on) code_at_start = code;
  always @(negedge clk) begin
    if (check_on && legs_on)
      check(code === code_at_start, "code moved during a search");
  end

  // rule: a search runs in the low range, and the high range waits for
  // a completed search after por_n (done marks one in every case here);
  // checked mid-cycle and 1 ns after every rising edge
  bit done_since_reset = 0;
  always @(negedge por_n) done_since_reset = 0;
  always @(posedge done) done_since_reset = 1;

  task automatic range_rules();
    if (check_on) begin
      check(!(hs === 1'b1 && legs_on === 1'b1), "hs high while legs_on is high");
      check(!(hs === 1'b1 && !done_since_reset), "hs high before a done since por_n");
    end
  endtask

  always @(negedge clk) range_rules();
  always @(posedge clk) begin
    #1;
    range_rules();
  end

  // gated clock edges, counted in windows
  int gclk_edges = 0;
  always @(posedge dut.gclk) gclk_edges++;

  // ---------------- stimulus helpers ----------------
  // Inputs change a quarter cycle after a rising edge.
  task automatic to_slot();
    @(posedge clk);
    #(T_CLK/4);
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #(T_CLK/4);
  endtask

  // wait for done from the first edge t0 that sees the start; check
  // time, code, and the legs and comparator clock off
  task automatic finish(input time t0, input real r, input string name);
    time t_done;
    int  expect_code;
    int  k;
    expect_code = expected_code(r);
    k = 0;
    while (done !== 1'b1 && k < N_SEARCH + 10) begin
      @(posedge clk or posedge done);
      if (done !== 1'b1) k++;
    end
    t_done = $time;
    check(done === 1'b1, {name, ": done never rose"});
    check(t_done - t0 == N_SEARCH * T_CLK,
          $sformatf("%s: done after %0t, expected %0d cycles", name,
                    t_done - t0, N_SEARCH));
    #(T_CLK/4);
    check(code == expect_code[4:0],
          $sformatf("%s: R_ext %.1f gave code %0d, expected %0d", name, r,
                    code, expect_code));
    check(legs_on === 1'b0 && cmp_clk === 1'b0,
          {name, ": legs or comparator clock left on"});
  endtask

  // en high, wait for done; check that done was low before
  task automatic search(input real r, input string name);
    time t0;
    r_ext = r;
    to_slot();
    check(done === 1'b0, {name, ": done high before en rose"});
    en = 1'b1;
    @(posedge clk);
    t0 = $time;
    finish(t0, r, name);
  endtask

  // vok high again after a droop, en high: a new search from 10000
  task automatic vok_back(input real r, input string name);
    time t0;
    r_ext = r;
    to_slot();
    vok = 1'b1;
    @(posedge clk);
    t0 = $time;
    finish(t0, r, name);
  endtask

  // code, trial and done held, legs and comparator clock off, n cycles
  task automatic hold(input int n, input logic [4:0] c, input logic d,
                      input string name);
    for (int i = 0; i < n; i++) begin
      cycles(1);
      check(code === c && trial === c && done === d && legs_on === 1'b0 &&
            cmp_clk === 1'b0, name);
    end
  endtask

  task automatic rearm();
    to_slot();
    en = 1'b0;
    cycles(3);
  endtask

  // hi set to v after done: hs must follow within three rising edges,
  // with code, done and the search outputs untouched, then hold n cycles
  task automatic follow(input logic v, input int n, input string name);
    logic [4:0] c;
    logic       d;
    int         k;
    c = code;
    d = done;
    to_slot();
    hi = v;
    k = 0;
    while (hs !== v && k < 5) begin
      @(posedge clk);
      #1;
      k++;
    end
    check(hs === v && k <= 3,
          $sformatf("%s: hs %b after %0d edges, hi %b", name, hs, k, v));
    for (int i = 0; i < n; i++) begin
      cycles(1);
      check(hs === v && code === c && trial === c && done === d &&
            legs_on === 1'b0 && cmp_clk === 1'b0,
            {name, ": hs, code or done moved after the change"});
    end
  endtask

  // ---------------- the sequence of tests ----------------
  logic [4:0] held;
  int         e;
  time        t0;

  // en dropped this many cycles after it rose (edge 0 = first edge):
  // synchronizer, settling, each phase of a bit, last compare cycle
  function automatic int drop_point(input int i);
    case (i)
      0: return 1;    1: return 2;    2: return 3;    3: return 5;
      4: return 10;   5: return 11;   6: return 12;   7: return 13;
      8: return 17;   9: return 22;  10: return 24;  default: return 25;
    endcase
  endfunction

  initial begin
    $timeformat(-9, 0, " ns", 12);
    // power-up: por_n low with en low, hi tied high from the start; the
    // high range waits for the first done
    por_n = 1'b0;
    en    = 1'b0;
    hi    = 1'b1;
    #(3 * T_CLK + 130);
    check(code === 5'b10000 && done === 1'b0 && legs_on === 1'b0 &&
          cmp_clk === 1'b0 && hs === 1'b0, "reset values");
    por_n = 1'b1;
    vok   = 1'b1;
    check_on = 1;
    cycles(3);

    hold(10, 5'b10000, 1'b0, "hi high from power-up, en low: search or range before done");
    check(hs === 1'b0, "hi high from power-up: hs high before any search");

    // 1. every code, at the centre of its step and near both edges, hi
    // high: each search drops hs from its start to its done, en low
    // between them keeps the high range
    for (int c = 0; c < 32; c++) begin
      search(R_BASE + R_LSB * c, $sformatf("centre %0d", c));
      rearm();
      search(r_replica(c) + 0.05 * R_LSB, $sformatf("low edge %0d", c));
      rearm();
      search(r_replica(c) + 0.95 * R_LSB, $sformatf("high edge %0d", c));
      rearm();
    end

    // 2. rails: open and shorted pin, and beyond the span
    search(R_OPEN, "R_ext open");
    check(code === 5'b11111, "R_ext open: code not at the top rail");
    rearm();
    search(R_SHORT, "R_ext shorted");
    check(code === 5'b00000, "R_ext shorted: code not at the bottom rail");
    rearm();
    search(30000.0, "R_ext 30 kOhm");
    rearm();
    search(12000.0, "R_ext 12 kOhm");
    check(hs === 1'b1, "hi high: hs low after done");
    rearm();
    check(hs === 1'b1, "hi high, en low: hs low");
    follow(1'b0, 3, "hi falling with en low");

    // 3. en tied high after done: one calibration, clock gated, code held
    search(21000.0, "before gating");
    held = code;
    toggle_cmp = 1;
    cycles(2);
    gclk_edges = 0;
    for (int i = 0; i < 200; i++) begin
      cycles(1);
      check(code === held && done === 1'b1, "en high after done: code or done moved");
    end
    check(gclk_edges == 0,
          $sformatf("clock not gated after done: %0d edges", gclk_edges));
    toggle_cmp = 0;

    // 4. en low after done: code held 1000 cycles, cmp toggling, done low
    to_slot();
    en = 1'b0;
    toggle_cmp = 1;
    r_ext = 17000.0;
    for (int i = 0; i < 1000; i++) begin
      cycles(1);
      check(code === held && done === 1'b0 && legs_on === 1'b0 &&
            cmp_clk === 1'b0, "en low after done: code not held or outputs on");
    end
    toggle_cmp = 0;

    // 5. en high again: a new search
    search(17000.0, "new search after en low");
    rearm();
    search(22500.0, "second new search");
    held = code;

    // 6. en dropped during a search, at each kind of cycle
    for (int i = 0; i < 12; i++) begin
      rearm();
      r_ext = 18000.0;
      to_slot();
      en = 1'b1;
      cycles(drop_point(i));
      check(done === 1'b0, "done high during a search");
      en = 1'b0;
      cycles(3);
      check(code === held && done === 1'b0 && legs_on === 1'b0 &&
            cmp_clk === 1'b0,
            $sformatf("en dropped after %0d cycles: stored code %0d not restored (code %0d)",
                      drop_point(i), held, code));
      cycles(5);
    end
    // en falling in the last cycle (after edge 25): the search is
    // complete, its code is kept, done stays low
    rearm();
    r_ext = 18000.0;
    to_slot();
    en = 1'b1;
    cycles(26);
    en = 1'b0;
    cycles(3);
    check(code == expected_code(18000.0) && done === 1'b0,
          "en dropped in the last cycle: complete code not kept or done high");
    cycles(5);
    rearm();
    search(18000.0, "search after dropped searches");
    held = code;

    // 7. a short en low pulse after done: a new search, never a stale done
    r_ext = 23000.0;
    to_slot();
    en = 1'b0;
    #30;
    en = 1'b1;
    #1;
    check(done === 1'b0, "done high right after a short en pulse");
    e = 0;
    for (int i = 0; i < N_SEARCH - 2; i++) begin
      @(posedge clk);
      #1;
      if (done !== 1'b0) e++;
    end
    check(e == 0, "stale done after a short en low pulse");
    cycles(3);
    check(done === 1'b1 && code == expected_code(23000.0),
          "short en low pulse: no new search");

    // 8. a short en low pulse during a search restarts it
    rearm();
    r_ext = 19000.0;
    to_slot();
    en = 1'b1;
    cycles(15);
    en = 1'b0;
    #40;
    en = 1'b1;
    cycles(N_SEARCH + 2);
    check(done === 1'b1 && code == expected_code(19000.0),
          "short en pulse during a search: no complete new search");

    // 8b. a short en low pulse in the last cycle of a search: done
    // does not rise on the old search; a new search follows
    rearm();
    r_ext = 20500.0;
    to_slot();
    en = 1'b1;
    cycles(26);
    en = 1'b0;
    #40;
    en = 1'b1;
    e = 0;
    for (int i = 0; i < N_SEARCH - 1; i++) begin
      @(posedge clk);
      #1;
      if (done !== 1'b0) e++;
    end
    check(e == 0, "stale done after a short en pulse in the last cycle");
    cycles(3);
    check(done === 1'b1 && code == expected_code(20500.0),
          "short en pulse in the last cycle: no complete new search");

    // 9. por_n low mid-search: reset values at once, then a new search
    rearm();
    r_ext = 24000.0;
    to_slot();
    en = 1'b1;
    cycles(17);
    por_n = 1'b0;
    #1;
    check(code === 5'b10000 && done === 1'b0 && legs_on === 1'b0 &&
          cmp_clk === 1'b0, "por_n low: not reset at once");
    cycles(4);
    to_slot();
    por_n = 1'b1;
    @(posedge clk);
    t0 = $time;
    e = 0;
    while (done !== 1'b1 && e < N_SEARCH + 10) begin
      @(posedge clk or posedge done);
      if (done !== 1'b1) e++;
    end
    check(done === 1'b1 && code == expected_code(24000.0),
          "por_n mid-search: no new search after release");
    check($time - t0 == N_SEARCH * T_CLK,
          $sformatf("por_n mid-search: done %0t after the first edge", $time - t0));
    #(T_CLK/4);
    // the search after reset is stored: en low holds it
    held = code;
    rearm();
    cycles(10);
    check(code === held, "code after reset search not held");

    // 10. por_n low then en low: stored code is 10000 again
    to_slot();
    por_n = 1'b0;
    cycles(2);
    to_slot();
    por_n = 1'b1;
    cycles(5);
    check(code === 5'b10000, "after por_n: code not 10000");
    r_ext = 16500.0;
    to_slot();
    en = 1'b1;
    cycles(12);
    en = 1'b0;
    cycles(3);
    check(code === 5'b10000, "after por_n: dropped search did not return to 10000");

    // 11. supply droop after done, en high: code and done unchanged, the
    // clock stays gated and no new search starts
    search(21500.0, "before a droop, en high");
    held = code;
    toggle_cmp = 1;
    cycles(2);
    gclk_edges = 0;
    vok = 1'b0;
    hold(20, held, 1'b1, "droop after done, en high: code or done moved");
    vok = 1'b1;
    hold(50, held, 1'b1, "droop after done, en high: code or done moved after");
    check(gclk_edges == 0,
          $sformatf("droop after done: %0d gated clock edges", gclk_edges));
    toggle_cmp = 0;

    // 12. supply droop after done, en low: code held, no search
    to_slot();
    en = 1'b0;
    cycles(3);
    vok = 1'b0;
    hold(20, held, 1'b0, "droop after done, en low: code moved or search");
    vok = 1'b1;
    hold(20, held, 1'b0, "droop after done, en low: code moved after");
    search(17500.0, "en high after a droop with en low");
    held = code;

    // 13. droop mid-search at each kind of cycle: the search is abandoned
    // with the completed code restored, and restarts once vok is back
    for (int i = 0; i < 12; i++) begin
      rearm();
      r_ext = (i % 2) ? 22000.0 : 17500.0;
      to_slot();
      en = 1'b1;
      cycles(drop_point(i));
      check(done === 1'b0, "done high during a search");
      vok = 1'b0;
      cycles(3);
      hold(5, held, 1'b0,
           $sformatf("droop %0d cycles into a search: code %0d not restored",
                     drop_point(i), held));
      vok_back(r_ext, $sformatf("search after a droop at cycle %0d", drop_point(i)));
      held = code;
    end

    // 14. en rising during a droop: the search waits for vok
    rearm();
    to_slot();
    vok = 1'b0;
    cycles(2);
    en = 1'b1;
    hold(30, held, 1'b0, "en high during a droop: search started");
    vok_back(19500.0, "search held off until vok");
    held = code;

    // 15. a short vok low pulse mid-search restarts it
    rearm();
    r_ext = 20800.0;
    to_slot();
    en = 1'b1;
    cycles(15);
    vok = 1'b0;
    #40;
    vok = 1'b1;
    @(posedge clk);
    t0 = $time;
    finish(t0, 20800.0, "short droop mid-search");

    // 16. vok falling in the last cycle, after bit 0 is decided: the
    // search is complete
    rearm();
    r_ext = 18700.0;
    to_slot();
    en = 1'b1;
    cycles(26);
    vok = 1'b0;
    #40;
    vok = 1'b1;
    cycles(3);
    check(done === 1'b1 && code == expected_code(18700.0),
          "droop in the last cycle: complete search lost");
    held = code;

    // 17. dip to 0 V: both resets low, code 10000 and done low at once;
    // no search until vok, then one from 10000 with en still high
    to_slot();
    vok = 1'b0;
    #200;
    por_n = 1'b0;
    #1;
    check(code === 5'b10000 && trial === 5'b10000 && done === 1'b0 &&
          legs_on === 1'b0 && cmp_clk === 1'b0, "dip to 0 V: not reset at once");
    cycles(5);
    to_slot();
    por_n = 1'b1;
    hold(8, 5'b10000, 1'b0, "after a dip: search before vok");
    vok_back(23500.0, "search after a dip");
    held = code;

    // 18. hi rising and falling after done with en high: the sequencer's
    // clock is gated, hs follows hi all the same
    toggle_cmp = 1;
    cycles(2);
    gclk_edges = 0;
    follow(1'b1, 20, "hi rising after done, en high");
    follow(1'b0, 20, "hi falling after done, en high");
    follow(1'b1, 5, "hi rising again after done, en high");
    // a short hi low pulse: hs drops for one cycle, then returns
    to_slot();
    hi = 1'b0;
    #40;
    hi = 1'b1;
    cycles(4);
    check(hs === 1'b1, "short hi low pulse after done: hs not back");
    check(gclk_edges == 0,
          $sformatf("hi after done: %0d gated clock edges", gclk_edges));
    check(code === held && done === 1'b1, "hi after done, en high: code or done moved");
    toggle_cmp = 0;

    // 19. hi after done with en low: the high range holds with no search
    to_slot();
    en = 1'b0;
    toggle_cmp = 1;
    cycles(3);
    check(hs === 1'b1 && done === 1'b0, "en low after done, hi high: not in the high range");
    follow(1'b0, 20, "hi falling after done, en low");
    follow(1'b1, 20, "hi rising after done, en low");
    toggle_cmp = 0;

    // 20. en high with hi high: the search runs in the low range, from the
    // edge that turns the legs on, and done returns to the high range
    to_slot();
    r_ext = 20100.0;
    en = 1'b1;
    @(posedge clk);
    t0 = $time;
    @(posedge legs_on);
    #1;
    check(hs === 1'b0 && $time - t0 == 2 * T_CLK + 1,
          $sformatf("search start: legs on %0t after the first edge, hs %b",
                    $time - t0 - 1, hs));
    finish(t0, 20100.0, "search with hi high");
    check(hs === 1'b1, "hi high: hs not back high at done");
    held = code;

    // 21. hi toggled mid-search, at each kind of cycle: hs stays low
    // through the search; after done it follows hi
    for (int i = 0; i < 12; i++) begin
      rearm();
      hi = (i % 2) ? 1'b0 : 1'b1;
      cycles(3);
      r_ext = (i % 3 == 0) ? 21700.0 : 18300.0;
      to_slot();
      en = 1'b1;
      @(posedge clk);
      t0 = $time;
      #(T_CLK/4);
      cycles(drop_point(i) - 1);
      case (i % 4)
        0, 1: hi = ~hi;
        default: begin
          // a short pulse of the other level
          hi = ~hi;
          #40;
          hi = ~hi;
        end
      endcase
      finish(t0, r_ext, $sformatf("hi changed %0d cycles into a search", drop_point(i)));
      cycles(3);
      check(hs === hi, $sformatf("hi changed %0d cycles into a search: hs %b after done, hi %b",
                                 drop_point(i), hs, hi));
    end
    hi = 1'b1;
    cycles(3);
    check(hs === 1'b1, "hi high after the mid-search cases: hs low");
    held = code;

    // 22. okb dip with hi high, en high: low range at once, a new search
    // after release, the high range again only at its done
    to_slot();
    por_n = 1'b0;
    #1;
    check(hs === 1'b0 && code === 5'b10000 && done === 1'b0,
          "okb dip, hi high: hs or code not reset at once");
    cycles(3);
    to_slot();
    por_n = 1'b1;
    r_ext = 22300.0;
    @(posedge clk);
    t0 = $time;
    e = 0;
    forever begin
      @(posedge clk);
      #1;
      e++;
      if (done === 1'b1 || e >= N_SEARCH + 10) break;
      check(hs === 1'b0, "okb dip, hi high: hs high before the next done");
    end
    check(done === 1'b1 && e == N_SEARCH && code == expected_code(22300.0),
          $sformatf("okb dip, hi high, en high: done %0d edges after release, code %0d",
                    e, code));
    check(hs === 1'b1, "okb dip, hi high: hs not high at the next done");
    // with en low: the low range holds until a search completes
    held = code;
    to_slot();
    en = 1'b0;
    cycles(3);
    to_slot();
    por_n = 1'b0;
    #1;
    check(hs === 1'b0, "okb dip, hi high, en low: hs not low at once");
    cycles(2);
    to_slot();
    por_n = 1'b1;
    hold(30, 5'b10000, 1'b0, "okb dip, hi high, en low: code moved or search");
    check(hs === 1'b0, "okb dip, hi high, en low: hs high with no done");
    search(19200.0, "search after an okb dip with en low");
    check(hs === 1'b1, "okb dip, en low: hs not high at the done after it");
    held = code;

    // 23. vok droop with hi high: after done nothing moves, en high and
    // en low; mid-search the search is abandoned and the last completed
    // code's range returns until vok is back
    toggle_cmp = 1;
    cycles(2);
    gclk_edges = 0;
    vok = 1'b0;
    hold(20, held, 1'b1, "droop after done, hi high, en high: code or done moved");
    check(hs === 1'b1, "droop after done, hi high, en high: hs moved");
    vok = 1'b1;
    hold(10, held, 1'b1, "droop after done, hi high, en high: code or done moved after");
    check(hs === 1'b1 && gclk_edges == 0, "droop after done, hi high: hs moved or clock ran");
    to_slot();
    en = 1'b0;
    cycles(3);
    vok = 1'b0;
    hold(20, held, 1'b0, "droop after done, hi high, en low: code moved or search");
    check(hs === 1'b1, "droop after done, hi high, en low: hs moved");
    vok = 1'b1;
    cycles(3);
    toggle_cmp = 0;
    r_ext = 17900.0;
    to_slot();
    en = 1'b1;
    cycles(13);
    check(hs === 1'b0 && legs_on === 1'b1, "droop mid-search, hi high: not searching in the low range");
    vok = 1'b0;
    cycles(3);
    hold(5, held, 1'b0, "droop mid-search, hi high: completed code not restored");
    check(hs === 1'b1, "droop mid-search, hi high: the completed code's range not back");
    vok_back(17900.0, "search after a droop, hi high");
    check(hs === 1'b1, "search after a droop, hi high: hs not high at done");

    cycles(5);
    check_on = 0;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog
  initial begin
    #(50_000_000);
    $display("watchdog: bench did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
