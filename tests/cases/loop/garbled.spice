.subckt pomtic_core vdd vss en vref osc
Cw0 xv2i_gate vss two_femtofarads
.ends pomtic_core
