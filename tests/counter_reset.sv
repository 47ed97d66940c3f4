// ==============================================================================
// counter_reset.sv  Reset test of the counter, no unknown output
// ==============================================================================

`timescale 1ns/1ps

module counter_reset;

  localparam real REF_HALF = 50.0;    // 10 MHz
  localparam real DIV_HALF = 31.0;    // about 16 MHz, unrelated to ref_clk
  localparam real RESET_NS = 1000.0;
  localparam real RUN_NS   = 30000.0;

  // ----------------------------------------------------------------------------
  // Every input driven from time zero, reset asserted
  // ----------------------------------------------------------------------------

  logic        ref_clk   = 1'b0;
  logic        div_clk   = 1'b0;
  logic        rst_n     = 1'b0;
  logic        start     = 1'b0;
  logic        tune_max  = 1'b0;
  logic [11:0] thr_min   = 12'd4095;
  logic [11:0] thr_max   = 12'd0;
  logic        restarted = 1'b0;
  wire  [11:0] count;
  wire         done;
  wire         pass;

  always #(REF_HALF) ref_clk = ~ref_clk;
  always #(DIV_HALF) div_clk = ~div_clk;

  qvco_counter dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .start     (start),
    .tune_max  (tune_max),
    .thr_min   (thr_min),
    .thr_max   (thr_max),
    .div_clk   (div_clk),
    .restarted (restarted),
    .count     (count),
    .done      (done),
    .pass      (pass)
  );

  // ----------------------------------------------------------------------------
  // Output monitor, from the first ref_clk edge under reset
  // ----------------------------------------------------------------------------

  // A reset held low from time zero makes no edge on rst_n, so the registers
  // take it at their first clock edge. The monitor starts there.

  int unknown = 0;
  int samples = 0;

  task automatic sample(input string when);
    samples = samples + 1;
    if ($isunknown(count) || $isunknown(done) || $isunknown(pass)) begin
      unknown = unknown + 1;
      if (unknown <= 10)
        $display("unknown at %0.3f ns (%s): count %b, done %b, pass %b", $realtime, when, count, done, pass);
    end
  endtask

  initial begin
    @(posedge ref_clk) #0.001 sample("reset asserted");
    forever @(count or done or pass or negedge ref_clk or negedge div_clk) begin
      #0.001 sample("run");
    end
  end

  // ----------------------------------------------------------------------------
  // Release, then one measurement at each tuning end
  // ----------------------------------------------------------------------------

  initial begin
    #(RESET_NS);
    @(negedge ref_clk) rst_n = 1'b1;

    repeat (5) @(negedge ref_clk);
    start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
    wait (done === 1'b1);

    #(1000.0) restarted = 1'b1;
    #(5.0)    restarted = 1'b0;

    @(negedge ref_clk) begin
      tune_max = 1'b1;
      start    = 1'b1;
    end
    @(negedge ref_clk) start = 1'b0;

    #(RUN_NS) rst_n = 1'b0;
    #(RESET_NS / 2.0) rst_n = 1'b1;
    #(RESET_NS);

    $display("counter_reset: %0d output samples, %0d unknown, done %b, pass %b, count %0d",
             samples, unknown, done, pass, count);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
