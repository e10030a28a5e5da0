* a small netlist in the form that extraction writes
.subckt pomtic_bias vdd vss en nbias pbias
Cw0 nbias vss 1f
.ends pomtic_bias
.subckt pomtic_core vdd vss en vref osc
X0 xv2i_gate xv2i_gate vdd vdd sg13_lv_pmos w=0.3u l=48u
Cw0 xv2i_gate vss 2.5e-15
Cw1 xv2i_gate xv2i_output 0.5f
Cw2 res xv2i_gate 1e-15
Cw3 xv2i_tail vss 4f
Cw4 xv2i_diode vdd 3.0f
Cw5 res vss 30f
Cw6 xv2i_output vss 1.5e-15
.ends pomtic_core
