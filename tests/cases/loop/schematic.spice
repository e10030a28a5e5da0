* the core as a schematic, with no extracted capacitance
.subckt pomtic_core vdd vss en vref osc
xv2i vdd vss en nbias pbias vref res res ich idis pomtic_v2i
.ends pomtic_core
