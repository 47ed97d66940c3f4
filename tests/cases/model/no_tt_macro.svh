// a header that defines another macro only
`define QVCO_MODEL_SS .VDD(1.62), .VTP(0.8)
