pomtic period and ramp slopes of the running core

* supplies
vsupply vdd 0 {vdd}
venable enable 0 pwl(0 0 1u 0 1.01u {vdd})
renable enable en 10k

.tran 50n 600u
.control
set num_threads=1
save v(vdd) v(osc) v(xcore.cap) v(xcore.v1) v(xcore.v2)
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
let half = v(vdd)[0]/2
let rise6 = -1
let rise10 = -1
meas tran rise6 when v(osc)=$&half rise=6
meas tran rise10 when v(osc)=$&half rise=10
if rise6 < 0 or rise10 < rise6
  echo "error: fewer than ten periods"
  quit 1
end
meas tran v1 avg v(xcore.v1) from=$&rise6 to=$&rise10
meas tran v2 avg v(xcore.v2) from=$&rise6 to=$&rise10

* slopes over the middle half of the eighth rising and falling ramps
let low = v2 + 0.25*(v1 - v2)
let high = v1 - 0.25*(v1 - v2)
let up_low = -1
let up_high = -1
let down_high = -1
let down_low = -1
meas tran up_low when v(xcore.cap)=$&low rise=8
meas tran up_high when v(xcore.cap)=$&high rise=8
meas tran down_high when v(xcore.cap)=$&high fall=8
meas tran down_low when v(xcore.cap)=$&low fall=8
if up_low < 0 or up_high < up_low or down_high < 0 or down_low < down_high
  echo "error: no ramp found on cap"
  quit 1
end
let period_us = (rise10 - rise6)/4*1e6
let rise_slope_mv_per_us = (high - low)/(up_high - up_low)*1e-3
let fall_slope_mv_per_us = (high - low)/(down_low - down_high)*1e-3
print period_us rise_slope_mv_per_us fall_slope_mv_per_us v1 v2
.endc
.end
