// ==============================================================================
// qvco_model_fit_tb.sv  Model frequency from ck0 edges at three currents
// ==============================================================================

`timescale 1ps/1fs
`include "qvco_model_fit.svh"

module qvco_model_fit_tb;

  localparam int  SETTLE   = 4;
  localparam int  MEASURED = 16;
  localparam real PS       = 1.0e12;

  real  itune;
  logic en;
  logic ck0, ck90, ck180, ck270, ckdiv, restarted;
  real  freq;

  qvco_model #(`QVCO_MODEL_FIT) dut (
    .itune(itune), .en(en),
    .ck0(ck0), .ck90(ck90), .ck180(ck180), .ck270(ck270),
    .ckdiv(ckdiv), .restarted(restarted), .freq(freq)
  );

  real     currents [3] = '{20e-6, 110e-6, 200e-6};
  realtime first, last;
  int      failures = 0;

  // each current from a fresh enable; the period is timed over whole cycles
  initial begin
    en    = 1'b0;
    itune = 0.0;
    foreach (currents[index]) begin
      en    = 1'b0;
      itune = currents[index];
      #(100e-9 * PS) en = 1'b1;
      repeat (SETTLE) @(posedge ck0);
      first = $realtime;
      repeat (MEASURED) @(posedge ck0);
      last = $realtime;
      if (restarted !== 1'b0 || !(last > first)) begin
        failures = failures + 1;
        $display("model_fit_tb: no steady ring at %0.1f uA", itune * 1e6);
      end else
        $display("model_ghz_%0du = %0.6f", $rtoi(itune * 1e6 + 0.5),
                 MEASURED * PS / (last - first) * 1e-9);
      $display("freq_output_ghz_%0du = %0.6f", $rtoi(itune * 1e6 + 0.5), freq * 1e-9);
    end
    $display("model_fit_tb_failures = %0d", failures);
    $finish;
  end

  // a ring that never reaches the measured cycles must fail, not hang
  initial begin
    #(10e-6 * PS);
    $display("model_fit_tb: time-out");
    $fatal(1);
  end

endmodule
