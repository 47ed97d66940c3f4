// ==============================================================================
// qvco_model.sv  Real-number model of the quadrature ring VCO
// ==============================================================================

`timescale 1ps/1fs

module qvco_model #(
  // fitted set, one per corner
  parameter real VDD       = 1.80,     // V
  parameter real VTP       = 0.70,     // load PMOS threshold, V
  parameter real BETA      = 4.0e-4,   // load diode, A/V^2
  parameter real TAIL_GAIN = 2.0,      // tail current per tuning current
  parameter real V_OFFSET  = 0.0,      // replica loop offset at the load, V
  parameter real C_NODE    = 40e-15,   // ring node with loads and wiring, F
  parameter real K_DELAY   = 5.5,      // period over stage RC, four stages
  parameter real K_SLOPE   = 0.0,      // rise of K_DELAY per hertz of ring frequency, s
  parameter real T_START   = 5e-9,     // en rising to the tail line settled, s
  parameter real T_RESTART = 57e-9,    // last ck0 edge to restarted, s
  parameter real T_PULSE   = 3e-9,     // restarted rising to the kick, s
  parameter real ITUNE_MIN = 2e-6,     // A

  // bench cases
  parameter bit  DEAD      = 1'b0,     // every kick is lost
  parameter int  BURST     = 0,        // cycles after each kick, 0 runs on
  parameter real F_FORCE   = 0.0       // Hz, nonzero replaces the equation
) (
  input  real  itune,
  input  logic en,
  output logic ck0,
  output logic ck90,
  output logic ck180,
  output logic ck270,
  output logic ckdiv,
  output logic restarted,
  output real  freq
);

  localparam real PS = 1.0e12;

  // ----------------------------------------------------------------------------
  // Delay-cell physics
  // ----------------------------------------------------------------------------

  // swing: one diode Vsg at the tuning current
  function automatic real swing(input real current);
    return VTP + $sqrt(2.0 * current / BETA);
  endfunction

  // tail current set by the replica loop; its offset moves the load's
  // operating point by V_OFFSET, which weighs most at the lowest overdrive
  function automatic real tail(input real current);
    return TAIL_GAIN * current * (1.0 + 2.0 * V_OFFSET / $sqrt(2.0 * current / BETA));
  endfunction

  // f = I / (k C Vsw) with k = K_DELAY + K_SLOPE f, the root of
  // K_SLOPE f^2 + K_DELAY f = I / (C Vsw)
  function automatic real ring_frequency(input real current);
    real rate, square;
    if (F_FORCE > 0.0)
      return F_FORCE;
    if (current < ITUNE_MIN)
      return 0.0;
    rate   = tail(current) / (C_NODE * swing(current));
    square = K_DELAY * K_DELAY + 4.0 * K_SLOPE * rate;
    if (square <= 0.0)
      return 0.0;
    return 2.0 * rate / (K_DELAY + $sqrt(square));
  endfunction

  function automatic bit can_ring(input int cycles);
    return !DEAD && ring_frequency(itune) > 0.0 && (BURST == 0 || cycles < BURST);
  endfunction

  // ----------------------------------------------------------------------------
  // Ring
  // ----------------------------------------------------------------------------

  realtime last_edge;
  int      cycles;
  real     quarter;

  task automatic stop_phases;
    {ck0, ck90, ck180, ck270} = 4'b0000;
    freq = 0.0;
  endtask

  initial begin
    stop_phases();
    restarted = 1'b0;
    last_edge = 0.0;
  end

  always @(ck0)
    last_edge = $realtime;

  // en low stops the ring and the restart path at once
  always @(negedge en) begin
    disable oscillator;
    stop_phases();
    restarted = 1'b0;
  end

  always begin
    wait (en === 1'b1);
    last_edge = $realtime;
    begin : oscillator
      #(T_START * PS);
      forever begin
        cycles = 0;
        while (can_ring(cycles)) begin
          freq    = ring_frequency(itune);
          quarter = PS / (4.0 * freq);
          {ck0, ck90, ck180, ck270} = 4'b1001;
          #(quarter) {ck0, ck90, ck180, ck270} = 4'b1100;
          #(quarter) {ck0, ck90, ck180, ck270} = 4'b0110;
          #(quarter) {ck0, ck90, ck180, ck270} = 4'b0011;
          #(quarter);
          cycles = cycles + 1;
        end
        stop_phases();

        // missing-edge detector: the kick fires as the restarted pulse ends
        if ($realtime - last_edge < T_RESTART * PS)
          #(T_RESTART * PS - ($realtime - last_edge));
        restarted = 1'b1;
        #(T_PULSE * PS) restarted = 1'b0;
        last_edge = $realtime;
        #(T_START * PS);
      end
    end
    wait (en !== 1'b1);
  end

  // ----------------------------------------------------------------------------
  // Prescaler: ckdiv = ck0 / 16, held low while disabled
  // ----------------------------------------------------------------------------

  logic [2:0] edges;

  initial begin
    ckdiv = 1'b0;
    edges = 3'd0;
  end

  always @(posedge ck0)
    if (en === 1'b1) begin
      edges = edges + 3'd1;
      if (edges == 3'd0)
        ckdiv = ~ckdiv;
    end

  always @(negedge en) begin
    ckdiv = 1'b0;
    edges = 3'd0;
  end

endmodule
