pomtic analog power

.include ../circuits/pomtic_core.spice
.include fixture.spice

* supplies
vsupply vdd 0 {vdd}
venable enable 0 pwl(0 0 1u 0 1.01u {vdd})
renable enable en 10k

.tran 100n 300u
.control
run
meas tran rise6 when v(osc)=0.6 rise=6
meas tran rise10 when v(osc)=0.6 rise=10
meas tran charge integ i(vsupply) from=$&rise6 to=$&rise10
meas tran supply avg v(vdd) from=$&rise6 to=$&rise10
let analog_uw = -charge / (rise10 - rise6) * supply * 1e6
print analog_uw
.endc
.end
