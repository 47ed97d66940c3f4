// the typical macro without its delay constant
`define QVCO_MODEL_TT .VDD(1.80), .VTP(0.70), .BETA(4.0e-4), .TAIL_GAIN(2.0), .C_NODE(40e-15)
