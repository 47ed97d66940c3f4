// ==============================================================================
// qvco_counter.sv  Test-mode frequency counter, two clock domains
// ==============================================================================

`timescale 1ns/1ps

module qvco_counter (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        tune_max,
  input  logic [11:0] thr_min,
  input  logic [11:0] thr_max,
  input  logic        div_clk,
  input  logic        restarted,
  output logic [11:0] count,
  output logic        done,
  output logic        pass
);

  // ----------------------------------------------------------------------------
  // Sequence lengths, in ref_clk periods
  // ----------------------------------------------------------------------------

  localparam int CLEAR_PERIODS  = 2;
  localparam int SETTLE_PERIODS = 1;
  localparam int WINDOW_PERIODS = 256;
  localparam int DRAIN_PERIODS  = 5;    // 500 ns, above two periods of the slowest div_clk

  localparam logic [11:0] FULL_SCALE = 12'hfff;

  typedef enum logic [2:0] {
    IDLE,
    CLEARING,
    SETTLING,
    COUNTING,
    DRAINING
  } state_t;

  // ----------------------------------------------------------------------------
  // Reference domain reset
  // ----------------------------------------------------------------------------

  logic [1:0] ref_reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];

  // ----------------------------------------------------------------------------
  // Restart flag
  // ----------------------------------------------------------------------------

  // restarted is a pulse of a few ns, far shorter than a ref_clk period, so it
  // clocks a sticky flag that the reference side clears during CLEARING and
  // reads through a two-flop synchroniser. The flag has no release to time,
  // because its D input is constant.
  logic       clear;
  logic       flag_rst_n;
  logic       restart_flag;
  logic [1:0] restart_sync;
  logic       restart_seen;

  assign flag_rst_n = rst_n & ~clear;

  always_ff @(posedge restarted or negedge flag_rst_n)
    if (!flag_rst_n) restart_flag <= 1'b0;
    else             restart_flag <= 1'b1;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) restart_sync <= 2'b00;
    else            restart_sync <= {restart_sync[0], restart_flag};

  assign restart_seen = restart_sync[1];

  // ----------------------------------------------------------------------------
  // Measurement sequence
  // ----------------------------------------------------------------------------

  state_t      state;
  logic [8:0]  timer;
  logic        start_last;
  logic        start_pulse;
  logic        window;
  logic        tune_sel;
  logic [11:0] count_min;
  logic [11:0] count_max;
  logic        valid_min;
  logic        valid_max;
  logic [12:0] edges;
  logic [1:0]  window_sync;
  logic [12:0] window_sum;
  logic [11:0] window_count;

  assign start_pulse = start & ~start_last;

  // A start held through reset launches nothing, so start_last leaves reset high.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) start_last <= 1'b1;
    else            start_last <= start;

  // A start aborts any measurement in progress and clears only the stored
  // count that its own tune_max selects.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state     <= IDLE;
      timer     <= '0;
      clear     <= 1'b0;
      window    <= 1'b0;
      done      <= 1'b0;
      tune_sel  <= 1'b0;
      count_min <= '0;
      count_max <= '0;
      valid_min <= 1'b0;
      valid_max <= 1'b0;
    end else if (start_pulse) begin
      state    <= CLEARING;
      timer    <= 9'(CLEAR_PERIODS - 1);
      clear    <= 1'b1;
      window   <= 1'b0;
      done     <= 1'b0;
      tune_sel <= tune_max;
      if (tune_max) begin
        count_max <= '0;
        valid_max <= 1'b0;
      end else begin
        count_min <= '0;
        valid_min <= 1'b0;
      end
    end else begin
      case (state)
        CLEARING:
          if (timer == '0) begin
            state <= SETTLING;
            timer <= 9'(SETTLE_PERIODS - 1);
            clear <= 1'b0;
          end else
            timer <= timer - 9'd1;

        SETTLING:
          if (timer == '0) begin
            state  <= COUNTING;
            timer  <= 9'(WINDOW_PERIODS - 1);
            window <= 1'b1;
          end else
            timer <= timer - 9'd1;

        COUNTING:
          if (timer == '0) begin
            state  <= DRAINING;
            timer  <= 9'(DRAIN_PERIODS - 1);
            window <= 1'b0;
          end else
            timer <= timer - 9'd1;

        // edges and window_sync are quiet here, because the closed window has
        // crossed or the ring has stopped
        DRAINING:
          if (timer == '0) begin
            state <= IDLE;
            done  <= 1'b1;
            if (tune_sel) begin
              count_max <= window_count;
              valid_max <= ~restart_seen;
            end else begin
              count_min <= window_count;
              valid_min <= ~restart_seen;
            end
          end else
            timer <= timer - 9'd1;

        default: ;
      endcase
    end

  // ----------------------------------------------------------------------------
  // Result
  // ----------------------------------------------------------------------------

  // A ring that stops inside the window never delivers the two closing edges
  // that balance the synchroniser's opening latency. Each stage still holding
  // the open window stands for one of those edges, so it is added to the count.
  // The sum does not change as the closing edges arrive.
  assign window_sum   = edges + 13'(window_sync[0]) + 13'(window_sync[1]);
  assign window_count = window_sum[12] ? FULL_SCALE : window_sum[11:0];

  assign count = tune_sel ? count_max : count_min;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) pass <= 1'b0;
    else            pass <= valid_min && valid_max
                            && count_min != '0 && count_min <= thr_min
                            && count_max >= thr_max;

  // ----------------------------------------------------------------------------
  // div_clk domain
  // ----------------------------------------------------------------------------

  logic div_clear_n;

  // rst_n and clear are both released while window is low and window_sync and
  // edges hold zero, so no flop here can change on the first div_clk edge after
  // either release and neither needs a synchroniser. A synchronised release of
  // rst_n spent the first two ckdiv edges of a ring that was stopped through
  // the reset and started inside the window, and the count read two short.
  assign div_clear_n = rst_n & ~clear;

  // edges stops at 4096, so its top bit is the saturation flag and the
  // increment waits on one bit instead of a 12-bit compare at 5 ns.
  always_ff @(posedge div_clk or negedge div_clear_n)
    if (!div_clear_n) begin
      window_sync <= 2'b00;
      edges       <= '0;
    end else begin
      window_sync <= {window_sync[0], window};
      if (window_sync[1] && !edges[12])
        edges <= edges + 13'd1;
    end

endmodule
