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
meas tran first_s when v(osc)=0.6 rise=1
meas tran second_s when v(osc)=0.6 rise=2
let target = second_s + 8.5 * (second_s - first_s)
delete all
stop when time > $&target
resume
meas tran rise6_s when v(osc)=0.6 rise=6
meas tran rise10_s when v(osc)=0.6 rise=10
meas tran charge_coulomb integ i(vsupply) from=$&rise6_s to=$&rise10_s
meas tran supply_v avg v(vdd) from=$&rise6_s to=$&rise10_s
let analog_uw = -charge_coulomb / (rise10_s - rise6_s) * supply_v * 1e6
print analog_uw
.endc
.end
