pomtic operating point of the running core

.include ../circuits/pomtic_core.spice
.include fixture.spice

* supplies
vsupply vdd 0 {vdd}
venable enable 0 pwl(0 0 1u 0 1.01u {vdd})
renable enable en 10k

.tran 100n 300u
.control
save v(vdd) v(osc) v(xcore.cap) v(xcore.v1) v(xcore.v2) v(xcore.res) @n.xcore.xlatch.xcharge_cap.nsg13_lv_pmos[ids]
run
meas tran v1 avg v(xcore.v1) from=200u to=300u
meas tran v2 avg v(xcore.v2) from=200u to=300u
meas tran vres avg v(xcore.res) from=200u to=300u
meas tran supply avg v(vdd) from=200u to=300u
let half = supply/2
meas tran rise6 when v(osc)=$&half rise=6
meas tran rise10 when v(osc)=$&half rise=10

* slope over the middle half of the rising ramp, against the charge switch current
let low = v2 + 0.25*(v1 - v2)
let high = v1 - 0.25*(v1 - v2)
meas tran ramp_low when v(xcore.cap)=$&low rise=8
meas tran ramp_high when v(xcore.cap)=$&high rise=8
meas tran charge avg @n.xcore.xlatch.xcharge_cap.nsg13_lv_pmos[ids] from=$&ramp_low to=$&ramp_high
let slope = (high - low)/(ramp_high - ramp_low)
let ceff_pf = charge/slope*1e12

* each comparator delay, from its threshold crossing to the osc edge
meas tran upper_cross when v(xcore.cap)=$&v1 rise=8
meas tran upper_edge when v(osc)=$&half rise=8
meas tran lower_cross when v(xcore.cap)=$&v2 fall=8
meas tran lower_edge when v(osc)=$&half fall=8
let period_us = (rise10 - rise6)/4*1e6
let upper_ns = (upper_edge - upper_cross)*1e9
let lower_ns = (lower_edge - lower_cross)*1e9
let swing_mv = (v1 - v2)*1e3
let charge_na = charge*1e9
let ramp_us = 2*(v1 - v2)/slope*1e6
print period_us ramp_us upper_ns lower_ns ceff_pf charge_na swing_mv v1 v2 vres
.endc
.end
