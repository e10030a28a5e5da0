pomtic analog power

.include ../circuits/pomtic_core.spice
.include fixture.spice

* supplies
vsupply vdd 0 {vdd}
venable enable 0 pwl(0 0 1u 0 1.01u {vdd})
renable enable en 10k

.tran 50n 300u
.control
save v(osc) v(vdd) i(vsupply)
* halt at the second rising edge, then run on for eight and a half of that first period
stop when v(osc) > 0.6
run
delete all
stop when v(osc) < 0.6
resume
delete all
stop when v(osc) > 0.6
resume
meas tran first when v(osc)=0.6 rise=1
meas tran second when v(osc)=0.6 rise=2
let target = second + 8.5 * (second - first)
delete all
stop when time > $&target
resume
meas tran rise6 when v(osc)=0.6 rise=6
meas tran rise10 when v(osc)=0.6 rise=10
meas tran charge integ i(vsupply) from=$&rise6 to=$&rise10
meas tran supply avg v(vdd) from=$&rise6 to=$&rise10
let analog_uw = -charge / (rise10 - rise6) * supply * 1e6
print analog_uw
.endc
.end
