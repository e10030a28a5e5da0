pomtic bias start-up

.include ../circuits/pomtic_core.spice
.include fixture.spice

* supply ramp in 1 us with en tied high
vsupply vdd 0 pwl(0 0 1u 0 2u {vdd})
renable vdd en 10k

.tran 50n 200u
.control
save v(xcore.nbias) v(xcore.v1) v(xcore.v2) v(xcore.res) v(osc)
run
wrdata bias.txt v(xcore.nbias)
wrdata upper.txt v(xcore.v1)
wrdata lower.txt v(xcore.v2)
wrdata resistor.txt v(xcore.res)
wrdata osc.txt v(osc)
.endc
.end
