pomtic_latch in a small oscillator with both comparators and a 2.4 pF timing capacitor

.param high=0.32 low=0.15

* supplies
vsupply vdd 0 {vdd}
vupper vdd_upper 0 {vdd}
vlower vdd_lower 0 {vdd}
vlatch vdd_latch 0 {vdd}
vbias vdd_bias 0 {vdd}
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_source en 1k

* bias
xbias vdd_bias 0 en nbias pbias pomtic_bias
xwire_pbias pbias 0 cparasitic c=20f
xwire_nbias nbias 0 cparasitic c=20f

* thresholds
vthreshold_high v1_source 0 {high}
rthreshold_high v1_source v1 100k
xwire_v1 v1 0 cparasitic c=10f
vthreshold_low v2_source 0 {low}
rthreshold_low v2_source v2 100k
xwire_v2 v2 0 cparasitic c=10f

* copies standing in for pomtic_v2i, on from en
icharge_reference charge_gate 0 pwl(0 0 1u 0 1.1u 50n)
xcharge_reference charge_gate charge_gate vdd vdd sg13_lv_pmos w=0.5u l=80u
xcharge ich charge_gate vdd vdd sg13_lv_pmos w=0.5u l=80u
idischarge_reference vdd discharge_gate pwl(0 0 1u 0 1.1u 50n)
xdischarge_reference discharge_gate discharge_gate 0 0 sg13_lv_nmos w=2u l=25u $ diode vgs above 4 ut at ff, unlike a wider one
xdischarge idis discharge_gate 0 0 sg13_lv_nmos w=2u l=25u
xwire_ich ich 0 cparasitic c=5f
xwire_idis idis 0 cparasitic c=5f

* dut
xupper vdd_upper 0 nbias pbias cap v1 above pomtic_comp
xlower vdd_lower 0 nbias pbias v2 cap below pomtic_comp
xlatch vdd_latch 0 en above below ich idis cap osc pomtic_latch
xwire_above above 0 cparasitic c=5f
xwire_below below 0 cparasitic c=5f

* timing capacitor
xtiming cap 0 cap_cmim w=40u l=40u
xwire_cap cap 0 cparasitic c=20f

* load, one standard-cell input and its wire
xwire_osc osc 0 cparasitic c=12f

* measures
.control
save v(osc) v(vdd) v(cap) i(vupper) i(vlower) i(vlatch) i(vbias)
tran 5n 120u 0 5n
let osc_relative = v(osc) - v(vdd)/2
let t_first = -1
let t_rise2 = -1
let t_fall2 = -1
let t_rise3 = -1
let t_rise5 = -1
let upper = 1
let lower = 1
let latch = 1
let bias = 1
let idle = 1
let idle_cap = -1
meas tran t_first when osc_relative=0 rise=1
meas tran t_rise2 when osc_relative=0 rise=2
meas tran t_fall2 when osc_relative=0 fall=2
meas tran t_rise3 when osc_relative=0 rise=3
meas tran t_rise5 when osc_relative=0 rise=5
if t_first < 0 or t_rise2 < t_first or t_fall2 < t_rise2 or t_rise3 < t_fall2 or t_rise5 < t_rise3
  echo "measure failed"
  quit 1
end
meas tran upper avg i(vupper) from=t_rise2 to=t_rise5
meas tran lower avg i(vlower) from=t_rise2 to=t_rise5
meas tran latch avg i(vlatch) from=t_rise2 to=t_rise5
meas tran bias avg i(vbias) from=t_rise2 to=t_rise5
meas tran idle avg i(vlatch) from=0.2u to=1u
meas tran idle_cap max v(cap) from=0.2u to=1u
if upper > 0 or lower > 0 or latch > 0 or bias > 0 or idle > 0 or idle_cap < -0.1
  echo "measure failed"
  quit 1
end
let first_us = (t_first - 1u)*1e6
let period_us = (t_rise5 - t_rise2)/3*1e6
let high_us = (t_fall2 - t_rise2)*1e6
let low_us = (t_rise3 - t_fall2)*1e6
let upper_na = -upper*1e9
let lower_na = -lower*1e9
let latch_na = -latch*1e9
let bias_na = -bias*1e9
let idle_latch_na = -idle*1e9
let idle_cap_mv = idle_cap*1e3
print first_us period_us high_us low_us upper_na lower_na latch_na bias_na idle_latch_na idle_cap_mv
.endc
.end
