pomtic_comp delay on ramps through v1 and v2, loaded by the latch

* thresholds and ramp rate in V/s, which --at can set to the core's own
.param high=0.32 low=0.15 rate=19e3

* supplies
vsupply vdd 0 {vdd}
vcomparator vdd_comparator 0 {vdd}
vlower vdd_lower 0 {vdd}
ven en_source 0 pwl(0 0 0.5u 0 0.51u {vdd})
ren en_source en 1k
* the latch is enabled after the bias settles. Here the lower ramp starts above v2, unlike cap in the core,
* so the start-up pulse on both comparator outputs could otherwise leave the latch set.
ven_latch en_latch_source 0 pwl(0 0 6u 0 6.01u {vdd})
ren_latch en_latch_source en_latch 1k

* bias
xbias vdd 0 en nbias pbias pomtic_bias
xwire_pbias pbias 0 cparasitic c=20f
xwire_nbias nbias 0 cparasitic c=20f

* stimulus
vthreshold_high v1_source 0 {high}
rthreshold_high v1_source inn 100k
xwire_inn inn 0 cparasitic c=10f
vramp ramp_source 0 pwl(0 {high-0.04} 8u {high-0.04} 14.3u {high-0.04+rate*6.3e-6})
rramp ramp_source inp 10k
xtiming inp 0 cap_cmim w=40u l=40u
vthreshold_low v2_source 0 {low}
rthreshold_low v2_source v2 100k
xwire_v2 v2 0 cparasitic c=10f
vramp_low ramp_low_source 0 pwl(0 {low+0.05} 10u {low+0.05} 16.3u {low+0.05-rate*6.3e-6})
rramp_low ramp_low_source falling 10k
xtiming_low falling 0 cap_cmim w=40u l=40u

* dut, upper and lower
xdut vdd_comparator 0 nbias pbias inp inn out pomtic_comp
xwire_out out 0 cparasitic c=5f
xlower vdd_lower 0 nbias pbias v2 falling below pomtic_comp
xwire_below below 0 cparasitic c=5f

* load
icharge_reference charge_gate 0 50n
xcharge_reference charge_gate charge_gate vdd vdd sg13_lv_pmos w=0.5u l=80u
xcharge ich charge_gate vdd vdd sg13_lv_pmos w=0.5u l=80u
idischarge_reference vdd discharge_gate 50n
xdischarge_reference discharge_gate discharge_gate 0 0 sg13_lv_nmos w=2u l=25u
xdischarge idis discharge_gate 0 0 sg13_lv_nmos w=2u l=25u
vlatch_cap latch_cap_source 0 0.25
rlatch_cap latch_cap_source latch_cap 10k
xlatch vdd 0 en_latch out below ich idis latch_cap osc pomtic_latch
xwire_osc osc 0 cparasitic c=12f

* measures
.control
save v(inp) v(inn) v(out) v(v2) v(falling) v(below) v(osc) v(vdd) i(vcomparator)
tran 2n 16.5u 0 5n
let difference = v(inp) - v(inn)
let difference_low = v(v2) - v(falling)
let out_relative = v(out) - v(vdd)/2
let below_relative = v(below) - v(vdd)/2
let osc_relative = v(osc) - v(vdd)/2
let t_cross_s = -1
let t_out_s = -1
let t_set_s = -1
let t_cross_low_s = -1
let t_below_s = -1
let t_reset_s = -1
let current_a = 1
meas tran t_cross_s when difference=0 rise=1 td=7u
meas tran t_out_s when out_relative=0 rise=1 td=7u
meas tran t_set_s when osc_relative=0 rise=1 td=7u
meas tran t_cross_low_s when difference_low=0 rise=1 td=7u
meas tran t_below_s when below_relative=0 rise=1 td=7u
meas tran t_reset_s when osc_relative=0 fall=1 td=7u
meas tran current_a avg i(vcomparator) from=8u to=10u
if t_cross_s < 0 or t_out_s < t_cross_s or t_set_s < t_cross_s or t_cross_low_s < t_set_s or t_below_s < t_cross_low_s or t_reset_s < t_cross_low_s or current_a > 0
  echo "measure failed"
  quit 1
end
let td_ns = (t_out_s - t_cross_s)*1e9
let td_set_ns = (t_set_s - t_cross_s)*1e9
let td_lower_ns = (t_below_s - t_cross_low_s)*1e9
let td_reset_ns = (t_reset_s - t_cross_low_s)*1e9
let current_na = -current_a*1e9
print td_ns td_set_ns td_lower_ns td_reset_ns current_na
.endc
.end
