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
let t_first_s = -1
let t_rise2_s = -1
let t_fall2_s = -1
let t_rise3_s = -1
let t_rise5_s = -1
let upper_a = 1
let lower_a = 1
let latch_a = 1
let bias_a = 1
let idle_a = 1
let idle_cap_v = -1
meas tran t_first_s when osc_relative=0 rise=1
meas tran t_rise2_s when osc_relative=0 rise=2
meas tran t_fall2_s when osc_relative=0 fall=2
meas tran t_rise3_s when osc_relative=0 rise=3
meas tran t_rise5_s when osc_relative=0 rise=5
if t_first_s < 0 or t_rise2_s < t_first_s or t_fall2_s < t_rise2_s or t_rise3_s < t_fall2_s or t_rise5_s < t_rise3_s
  echo "measure failed"
  quit 1
end
meas tran upper_a avg i(vupper) from=t_rise2_s to=t_rise5_s
meas tran lower_a avg i(vlower) from=t_rise2_s to=t_rise5_s
meas tran latch_a avg i(vlatch) from=t_rise2_s to=t_rise5_s
meas tran bias_a avg i(vbias) from=t_rise2_s to=t_rise5_s
meas tran idle_a avg i(vlatch) from=0.2u to=1u
meas tran idle_cap_v max v(cap) from=0.2u to=1u
if upper_a > 0 or lower_a > 0 or latch_a > 0 or bias_a > 0 or idle_a > 0 or idle_cap_v < -0.1
  echo "measure failed"
  quit 1
end
let first_us = (t_first_s - 1u)*1e6
let period_us = (t_rise5_s - t_rise2_s)/3*1e6
let high_us = (t_fall2_s - t_rise2_s)*1e6
let low_us = (t_rise3_s - t_fall2_s)*1e6
let upper_na = -upper_a*1e9
let lower_na = -lower_a*1e9
let latch_na = -latch_a*1e9
let bias_na = -bias_a*1e9
let idle_latch_na = -idle_a*1e9
let idle_cap_mv = idle_cap_v*1e3
print first_us period_us high_us low_us upper_na lower_na latch_na bias_na idle_latch_na idle_cap_mv
.endc
.end
