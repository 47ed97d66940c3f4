* a capacitor value that is not a number
.subckt qvco_core o0p o0n
Cw0 o0p vss 1.5fF_x
.ends qvco_core
