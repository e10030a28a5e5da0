pomtic start-up

.include ../circuits/pomtic_core.spice
.include fixture.spice

* supply ramp in 1 us with en tied high, then an enable edge with the supply up
vsupply vdd 0 pwl(0 0 1u 0 2u {vdd})
venable enable 0 pwl(0 0 1u 0 2u {vdd} 400u {vdd} 400.01u 0 450u 0 450.01u {vdd})
renable enable en 10k

.tran 100n 800u
.control
run
wrdata osc.txt v(osc)
.endc
.end
