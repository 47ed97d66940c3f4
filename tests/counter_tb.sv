// ==============================================================================
// counter_tb.sv  Self-checking testbench of the test-mode counter
// ==============================================================================

`timescale 1ps/1fs
`include "qvco_model_tt.svh"

module counter_tb;

  // ----------------------------------------------------------------------------
  // Tester timing
  // ----------------------------------------------------------------------------

  localparam realtime REF_PERIOD     = 100_000.0;   // ps, 10 MHz
  localparam realtime SETTLE         = 1.0e6;       // ps, ring start before a window
  localparam int      OPEN_PERIODS   = 3;           // start sample to window open
  localparam int      WINDOW_PERIODS = 256;
  localparam int      DONE_MIN       = 4;           // periods after closing, 400 ns
  localparam int      DONE_MAX       = 10;
  localparam int      FULL_SCALE     = 4095;

  localparam real ITUNE_MIN_TUNING = 20e-6;
  localparam real ITUNE_MID_TUNING = 110e-6;
  localparam real ITUNE_MAX_TUNING = 200e-6;

  // ----------------------------------------------------------------------------
  // Rings, one model instance each
  // ----------------------------------------------------------------------------

  typedef enum int {
    GOOD,
    DEAD_RING,
    SLOW_RING,
    GHZ_RING,
    FAST_RING,
    BURST_1,
    BURST_10,
    BURST_20,
    RINGS
  } ring_t;

  real              itune = ITUNE_MIN_TUNING;
  logic [RINGS-1:0] en    = '0;
  wire  [RINGS-1:0] ckdiv_of;
  wire  [RINGS-1:0] restarted_of;
  real              freq_good, freq_dead, freq_slow, freq_ghz, freq_fast, freq_burst_1, freq_burst_10, freq_burst_20;

  qvco_model #(`QVCO_MODEL_TT) good_ring (
    .itune(itune), .en(en[GOOD]), .ck0(), .ck90(), .ck180(), .ck270(),
    .ckdiv(ckdiv_of[GOOD]), .restarted(restarted_of[GOOD]), .freq(freq_good));

  qvco_model #(`QVCO_MODEL_TT, .DEAD(1'b1)) dead_ring (
    .itune(itune), .en(en[DEAD_RING]), .ck0(), .ck90(), .ck180(), .ck270(),
    .ckdiv(ckdiv_of[DEAD_RING]), .restarted(restarted_of[DEAD_RING]), .freq(freq_dead));

  qvco_model #(`QVCO_MODEL_TT, .F_FORCE(0.1e9)) slow_ring (
    .itune(itune), .en(en[SLOW_RING]), .ck0(), .ck90(), .ck180(), .ck270(),
    .ckdiv(ckdiv_of[SLOW_RING]), .restarted(restarted_of[SLOW_RING]), .freq(freq_slow));

  qvco_model #(`QVCO_MODEL_TT, .F_FORCE(1.0e9)) ghz_ring (
    .itune(itune), .en(en[GHZ_RING]), .ck0(), .ck90(), .ck180(), .ck270(),
    .ckdiv(ckdiv_of[GHZ_RING]), .restarted(restarted_of[GHZ_RING]), .freq(freq_ghz));

  qvco_model #(`QVCO_MODEL_TT, .F_FORCE(2.56e9)) fast_ring (
    .itune(itune), .en(en[FAST_RING]), .ck0(), .ck90(), .ck180(), .ck270(),
    .ckdiv(ckdiv_of[FAST_RING]), .restarted(restarted_of[FAST_RING]), .freq(freq_fast));

  qvco_model #(`QVCO_MODEL_TT, .BURST(1)) burst_1_ring (
    .itune(itune), .en(en[BURST_1]), .ck0(), .ck90(), .ck180(), .ck270(),
    .ckdiv(ckdiv_of[BURST_1]), .restarted(restarted_of[BURST_1]), .freq(freq_burst_1));

  qvco_model #(`QVCO_MODEL_TT, .BURST(10)) burst_10_ring (
    .itune(itune), .en(en[BURST_10]), .ck0(), .ck90(), .ck180(), .ck270(),
    .ckdiv(ckdiv_of[BURST_10]), .restarted(restarted_of[BURST_10]), .freq(freq_burst_10));

  qvco_model #(`QVCO_MODEL_TT, .BURST(20)) burst_20_ring (
    .itune(itune), .en(en[BURST_20]), .ck0(), .ck90(), .ck180(), .ck270(),
    .ckdiv(ckdiv_of[BURST_20]), .restarted(restarted_of[BURST_20]), .freq(freq_burst_20));

  ring_t ring = GOOD;
  real   freq;

  always @* begin
    case (ring)
      GOOD:      freq = freq_good;
      DEAD_RING: freq = freq_dead;
      SLOW_RING: freq = freq_slow;
      GHZ_RING:  freq = freq_ghz;
      FAST_RING: freq = freq_fast;
      BURST_1:   freq = freq_burst_1;
      BURST_10:  freq = freq_burst_10;
      default:   freq = freq_burst_20;
    endcase
  end

  // ----------------------------------------------------------------------------
  // Counter under test
  // ----------------------------------------------------------------------------

  logic        ref_clk  = 1'b0;
  logic        rst_n    = 1'b0;
  logic        start    = 1'b0;
  logic        tune_max = 1'b0;
  logic [11:0] thr_min  = '0;
  logic [11:0] thr_max  = '0;
  wire  [11:0] count;
  wire         done;
  wire         pass;

  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

  qvco_counter dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .start     (start),
    .tune_max  (tune_max),
    .thr_min   (thr_min),
    .thr_max   (thr_max),
    .div_clk   (ckdiv_of[ring]),
    .restarted (restarted_of[ring]),
    .count     (count),
    .done      (done),
    .pass      (pass)
  );

  // ----------------------------------------------------------------------------
  // Ring cycles from the model's frequency
  // ----------------------------------------------------------------------------

  real     cycles_before = 0.0;
  real     freq_held     = 0.0;
  realtime freq_since    = 0.0;

  always @(freq) begin
    cycles_before = cycles_before + freq_held * ($realtime - freq_since) * 1e-12;
    freq_held     = freq;
    freq_since    = $realtime;
  end

  function automatic real cycles_now();
    return cycles_before + freq_held * ($realtime - freq_since) * 1e-12;
  endfunction

  // ----------------------------------------------------------------------------
  // Bookkeeping
  // ----------------------------------------------------------------------------

  int  checks      = 0;
  int  failures    = 0;
  real count_error = 0.0;

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("miss  %s", what);
    end
  endtask

  // Every step of the tester happens 1 ns after a ref_clk edge, and the ring
  // cycles are read at the edge itself.
  real edge_cycles;

  task automatic tick();
    @(posedge ref_clk);
    edge_cycles = cycles_now();
    #1000;
  endtask

  task automatic ticks(input int periods);
    repeat (periods) tick();
  endtask

  // ----------------------------------------------------------------------------
  // Tester steps
  // ----------------------------------------------------------------------------

  task automatic use_ring(input ring_t chosen, input real current);
    itune = current;
    en    = '0;
    en[chosen] = 1'b1;
    ring  = chosen;
    #(SETTLE);
    tick();
  endtask

  task automatic reset_counter();
    rst_n = 1'b0;
    ticks(3);
    check(done === 1'b0 && pass === 1'b0 && count === 12'd0,
          $sformatf("reset: done %b, pass %b, count %0d during reset", done, pass, count));
    rst_n = 1'b1;
    ticks(3);
  endtask

  task automatic start_measurement(input bit at_max);
    tune_max = at_max;
    start    = 1'b1;
    tick();
    start    = 1'b0;
  endtask

  typedef enum int {NO_ACTION, EN_LOW, EN_HIGH} action_t;

  // One measurement from start to done. The model's count is the ring cycles
  // over the 256 periods of the window, divided by 16 and saturated.
  task automatic measure(input string name, input bit at_max, output int measured,
                         input action_t action = NO_ACTION, input int action_at = 0);
    real opened, closed, model, error;
    int  waited;

    start_measurement(at_max);
    ticks(OPEN_PERIODS);
    opened = edge_cycles;
    check(done === 1'b0 && count === 12'd0,
          $sformatf("%s: done %b and count %0d as the window opens", name, done, count));

    for (int period = 0; period < WINDOW_PERIODS; period++) begin
      if (period == action_at && action == EN_LOW)  en[ring] = 1'b0;
      if (period == action_at && action == EN_HIGH) en[ring] = 1'b1;
      tick();
      if (done !== 1'b0)
        check(1'b0, $sformatf("%s: done rose inside the window", name));
    end
    closed = edge_cycles;

    waited = 0;
    while (done !== 1'b1 && waited < DONE_MAX) begin
      tick();
      waited = waited + 1;
    end
    check(done === 1'b1, $sformatf("%s: no done within %0d periods of closing", name, DONE_MAX));
    check(waited >= DONE_MIN, $sformatf("%s: done %0d ns after closing", name, waited * 100));

    measured = count;
    model    = (closed - opened) / 16.0;
    if (model > FULL_SCALE)
      model = FULL_SCALE;
    error = measured - model;
    if (error < 0.0)
      error = -error;
    if (error > count_error)
      count_error = error;
    check(error <= 1.0, $sformatf("%s: count %0d against the model's %.2f", name, measured, model));
    $display("case  %-28s %s tuning  count %4d  model %7.2f  done after %0d ns",
             name, at_max ? "max" : "min", measured, model, waited * 100);
  endtask

  task automatic expect_pass(input string name, input int minimum, input int maximum, input bit expected);
    thr_min = minimum[11:0];
    thr_max = maximum[11:0];
    ticks(2);
    check(pass === expected,
          $sformatf("%s: pass %b with thr_min %0d and thr_max %0d, expected %b",
                    name, pass, minimum, maximum, expected));
  endtask

  // thr_min is the highest count accepted at minimum tuning, thr_max the
  // lowest at maximum tuning
  task automatic thresholds_around(input string name, input int at_min, input int at_max);
    expect_pass(name, at_min, at_max, 1'b1);
    if (at_min > 0)
      expect_pass(name, at_min - 1, at_max, 1'b0);
    if (at_max < FULL_SCALE)
      expect_pass(name, at_min, at_max + 1, 1'b0);
    expect_pass(name, FULL_SCALE, 0, 1'b1);
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  int at_min, at_max, other;

  initial begin
    #(SETTLE);
    rst_n = 1'b1;
    ticks(3);

    // tuning ends and mid range, minimum then maximum
    reset_counter();
    use_ring(GOOD, ITUNE_MIN_TUNING);
    measure("min_then_max", 1'b0, at_min);
    use_ring(GOOD, ITUNE_MAX_TUNING);
    measure("min_then_max", 1'b1, at_max);
    thresholds_around("min_then_max", at_min, at_max);

    use_ring(GOOD, ITUNE_MID_TUNING);
    measure("mid_range", 1'b0, other);
    thresholds_around("mid_range", other, at_max);

    // maximum then minimum, then minimum again with the maximum kept
    reset_counter();
    use_ring(GOOD, ITUNE_MAX_TUNING);
    measure("max_then_min", 1'b1, at_max);
    use_ring(GOOD, ITUNE_MIN_TUNING);
    measure("max_then_min", 1'b0, at_min);
    thresholds_around("max_then_min", at_min, at_max);
    measure("min_again", 1'b0, at_min);
    thresholds_around("min_again", at_min, at_max);

    // one end only
    reset_counter();
    use_ring(GOOD, ITUNE_MAX_TUNING);
    measure("max_only", 1'b1, at_max);
    expect_pass("max_only", FULL_SCALE, 0, 1'b0);

    reset_counter();
    use_ring(GOOD, ITUNE_MIN_TUNING);
    measure("min_only", 1'b0, at_min);
    expect_pass("min_only", FULL_SCALE, 0, 1'b0);

    // rings outside the tuning range
    use_ring(GOOD, ITUNE_MAX_TUNING);
    measure("max_for_slow_ring", 1'b1, at_max);
    use_ring(SLOW_RING, ITUNE_MIN_TUNING);
    measure("ring_0g1", 1'b0, at_min);
    check(at_min == 160, $sformatf("ring_0g1: count %0d, not 160", at_min));
    thresholds_around("ring_0g1", at_min, at_max);

    use_ring(GHZ_RING, ITUNE_MAX_TUNING);
    measure("ring_1g00", 1'b1, at_max);
    thresholds_around("ring_1g00", at_min, at_max);

    use_ring(FAST_RING, ITUNE_MAX_TUNING);
    measure("ring_2g56", 1'b1, at_max);
    check(at_max == FULL_SCALE, $sformatf("ring_2g56: count %0d, not saturated", at_max));
    thresholds_around("ring_2g56", at_min, at_max);

    // dead ring and bursts: restarted fired, so the minimum is never valid
    reset_counter();
    use_ring(GOOD, ITUNE_MAX_TUNING);
    measure("max_for_dead_ring", 1'b1, at_max);
    use_ring(DEAD_RING, ITUNE_MIN_TUNING);
    measure("dead_ring", 1'b0, at_min);
    check(at_min == 0, $sformatf("dead_ring: count %0d, not zero", at_min));
    expect_pass("dead_ring", FULL_SCALE, 0, 1'b0);

    use_ring(BURST_1, ITUNE_MIN_TUNING);
    measure("burst_1", 1'b0, at_min);
    expect_pass("burst_1", FULL_SCALE, 0, 1'b0);

    use_ring(BURST_10, ITUNE_MIN_TUNING);
    measure("burst_10", 1'b0, at_min);
    check(at_min > 0, "burst_10: no count");
    expect_pass("burst_10", FULL_SCALE, 0, 1'b0);

    use_ring(BURST_20, ITUNE_MIN_TUNING);
    measure("burst_20", 1'b0, at_min);
    check(at_min > 0, "burst_20: no count");
    expect_pass("burst_20", FULL_SCALE, 0, 1'b0);

    // a good minimum after the bursts passes again
    use_ring(GOOD, ITUNE_MIN_TUNING);
    measure("min_after_bursts", 1'b0, at_min);
    thresholds_around("min_after_bursts", at_min, at_max);

    // en in the middle of a window
    use_ring(GOOD, ITUNE_MID_TUNING);
    measure("en_low_mid_window", 1'b0, at_min, EN_LOW, 100);
    expect_pass("en_low_mid_window", FULL_SCALE, 0, 1'b1);

    use_ring(GOOD, ITUNE_MID_TUNING);
    en[GOOD] = 1'b0;
    tick();
    measure("en_high_mid_window", 1'b0, at_min, EN_HIGH, 100);
    expect_pass("en_high_mid_window", FULL_SCALE, 0, 1'b1);

    // reset while the ring is stopped, then the ring starts inside the window:
    // the div_clk side must not spend the first ckdiv edges on its reset release
    use_ring(GOOD, ITUNE_MID_TUNING);
    en[GOOD] = 1'b0;
    tick();
    reset_counter();
    measure("reset_ring_stopped", 1'b0, at_min, EN_HIGH, 100);
    expect_pass("reset_ring_stopped", FULL_SCALE, 0, 1'b0);

    // a ring held off counts zero with no restart, so only the zero rule fails it
    use_ring(GOOD, ITUNE_MIN_TUNING);
    en[GOOD] = 1'b0;
    tick();
    measure("en_low_whole_window", 1'b0, at_min);
    check(at_min == 0, $sformatf("en_low_whole_window: count %0d, not zero", at_min));
    expect_pass("en_low_whole_window", FULL_SCALE, 0, 1'b0);

    // reset in the middle of a window
    use_ring(GOOD, ITUNE_MIN_TUNING);
    measure("min_before_reset", 1'b0, at_min);
    use_ring(GOOD, ITUNE_MAX_TUNING);
    measure("max_before_reset", 1'b1, at_max);
    expect_pass("max_before_reset", FULL_SCALE, 0, 1'b1);
    use_ring(GOOD, ITUNE_MIN_TUNING);
    start_measurement(1'b0);
    ticks(OPEN_PERIODS + 100);
    reset_counter();
    check(done === 1'b0 && pass === 1'b0 && count === 12'd0,
          $sformatf("reset_mid_window: done %b, pass %b, count %0d after reset", done, pass, count));
    ticks(WINDOW_PERIODS);
    check(done === 1'b0, "reset_mid_window: the reset measurement completed");
    measure("min_after_reset", 1'b0, at_min);
    use_ring(GOOD, ITUNE_MAX_TUNING);
    measure("max_after_reset", 1'b1, at_max);
    thresholds_around("max_after_reset", at_min, at_max);

    // start during a measurement: the first is dropped, its valid bit stays clear
    use_ring(GOOD, ITUNE_MIN_TUNING);
    start_measurement(1'b1);
    ticks(OPEN_PERIODS + 100);
    check(done === 1'b0, "start_during_measurement: done inside the first window");
    measure("start_during_measurement", 1'b0, at_min);
    expect_pass("start_during_measurement", FULL_SCALE, 0, 1'b0);
    use_ring(GOOD, ITUNE_MAX_TUNING);
    measure("max_after_restart", 1'b1, at_max);
    thresholds_around("max_after_restart", at_min, at_max);

    $display("counter_tb: %0d checks, %0d missed", checks, failures);
    $display("failures = %0d", failures);
    $display("count_error = %.3f", count_error);
    $finish;
  end

  initial begin
    #(5.0e9);
    $display("counter_tb: time-out");
    $finish;
  end

endmodule
