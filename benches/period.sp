pomtic oscillator period

.include ../circuits/pomtic_core.spice
.include fixture.spice

* supplies
vsupply vdd 0 {vdd}
venable enable 0 pwl(0 0 1u 0 1.01u {vdd})
renable enable en 10k

.tran 50n 300u
.control
save v(osc)
* halt at the second rising edge, then run on for eight and a half of that first period
stop when v(osc) > 0.6
run
delete all
stop when v(osc) < 0.6
resume
delete all
stop when v(osc) > 0.6
resume
meas tran first_s when v(osc)=0.6 rise=1
meas tran second_s when v(osc)=0.6 rise=2
let target = second_s + 8.5 * (second_s - first_s)
delete all
stop when time > $&target
resume
meas tran rise6_s when v(osc)=0.6 rise=6
meas tran rise10_s when v(osc)=0.6 rise=10
let period_us = (rise10_s - rise6_s) / 4 * 1e6
print period_us
.endc
.end
