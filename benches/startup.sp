pomtic start-up

.include ../circuits/pomtic_core.spice
.include fixture.spice

* supply ramp in 1 us with en tied high, then an enable edge with the supply up
vsupply vdd 0 pwl(0 0 1u 0 2u {vdd})
venable enable 0 pwl(0 0 1u 0 2u {vdd} 300u {vdd} 300.01u 0 350u 0 350.01u {vdd})
renable enable en 10k

.tran 50n 800u
.control
save v(osc)
* halt at the enable edge, then run on for 60 us and six periods of the first run
stop when time > 350u
run
meas tran early_s when v(osc)=0.6 rise=2 td=150u
meas tran late_s when v(osc)=0.6 rise=4 td=150u
let target = 410u + 3 * (late_s - early_s)
delete all
stop when time > $&target
resume
wrdata osc.txt v(osc)
.endc
.end
