pomtic threshold and comparator noise at the crossings

* supplies
vsupply vdd 0 {vdd}
venable en 0 {vdd}
* noise input for the threshold runs, which have no signal source of their own
vprobe probe 0 dc 0 ac 1

* thresholds, loaded as in the core
xbias vdd 0 en nbias pbias pomtic_bias
xvtgen vdd 0 pbias v1 v2 pomtic_vtgen
xupper vdd 0 nbias pbias cap v1 above pomtic_comp
xlower vdd 0 nbias pbias v2 cap below pomtic_comp
* cap sits at each crossing in turn, as in the core
vcap cap 0 dc 0.27 ac 1
xdecouple_v1 v1 0 cap_cmim w=20u l=20u
xdecouple_v2 v2 0 cap_cmim w=20u l=20u
xdecouple_pbias pbias vdd cap_cmim w=14u l=14u
xdecouple_nbias nbias 0 cap_cmim w=14u l=14u
* the converter's gates on the bias lines
xv2i_tail v2i_tail pbias vdd vdd sg13_lv_pmos w=1u l=8u
xv2i_timer v2i_tail pbias vdd vdd sg13_lv_pmos w=0.3u l=8u
xv2i_replica v2i_sink nbias 0 0 sg13_lv_nmos w=2.5u l=8u
vv2i_tail v2i_tail 0 0.6
vv2i_sink v2i_sink 0 0.6
xwire_above above 0 cparasitic c=10f
xwire_below below 0 cparasitic c=10f

* comparators on noiseless inputs, with a bias and threshold generator of their own
xbias_quiet vdd 0 en nbias_quiet pbias_quiet pomtic_bias
xvtgen_quiet vdd 0 pbias_quiet v1_quiet v2_quiet pomtic_vtgen
xupper_quiet vdd 0 nbias_quiet pbias_quiet in_upper threshold_upper above_quiet pomtic_comp
xlower_quiet vdd 0 nbias_quiet pbias_quiet threshold_lower in_lower below_quiet pomtic_comp
vthreshold_upper threshold_upper 0 0.27
vthreshold_lower threshold_lower 0 0.17
vin_upper in_upper 0 dc 0.27 ac 1
vin_lower in_lower 0 dc 0.17 ac 1
xdecouple_v1_quiet v1_quiet 0 cap_cmim w=20u l=20u
xdecouple_v2_quiet v2_quiet 0 cap_cmim w=20u l=20u
xdecouple_pbias_quiet pbias_quiet vdd cap_cmim w=14u l=14u
xdecouple_nbias_quiet nbias_quiet 0 cap_cmim w=14u l=14u
xv2i_tail_quiet v2i_tail_quiet pbias_quiet vdd vdd sg13_lv_pmos w=1u l=8u
xv2i_timer_quiet v2i_tail_quiet pbias_quiet vdd vdd sg13_lv_pmos w=0.3u l=8u
xv2i_replica_quiet v2i_sink_quiet nbias_quiet 0 0 sg13_lv_nmos w=2.5u l=8u
vv2i_tail_quiet v2i_tail_quiet 0 0.6
vv2i_sink_quiet v2i_sink_quiet 0 0.6
xwire_above_quiet above_quiet 0 cparasitic c=10f
xwire_below_quiet below_quiet 0 cparasitic c=10f

.control
set num_threads=1
* an operating point can settle the beta multiplier at zero current, so the bench checks v1 and v2
op
let v1_op = v(v1)
let v2_op = v(v2)
let half = v(vdd)/2
let upper_low = v1_op - 0.03
let upper_high = v1_op + 0.03
let lower_low = v2_op - 0.03
let lower_high = v2_op + 0.03
set v1_value = $&v1_op
set v2_value = $&v2_op
set half_value = $&half
set upper_range = ( $&upper_low $&upper_high )
set lower_range = ( $&lower_low $&lower_high )
if v1_op < 0.1 or v2_op < 0.05 or v1_op - v2_op < 0.03
  echo "error: the bias did not start"
  quit 1
end

* each comparator's input where its output crosses mid-supply
alter vthreshold_upper dc = $v1_value
alter vthreshold_lower dc = $v2_value
dc vin_upper $upper_range[1] $upper_range[2] 20u
let trip = -1
meas dc trip when v(above_quiet)=$half_value
if trip < 0
  echo "error: the upper comparator did not trip"
  quit 1
end
set upper_trip = $&trip
dc vin_lower $lower_range[1] $lower_range[2] 20u
let trip = -1
meas dc trip when v(below_quiet)=$half_value
if trip < 0
  echo "error: the lower comparator did not trip"
  quit 1
end
set lower_trip = $&trip
alter vin_upper dc = $upper_trip
alter vin_lower dc = $lower_trip

op
let v1_op = v(v1)
let v2_op = v(v2)
let above_op = v(above_quiet)
let below_op = v(below_quiet)
let upper_offset_mv = 1000*(v(in_upper) - v(threshold_upper))
let lower_offset_mv = 1000*(v(threshold_lower) - v(in_lower))
print v1_op v2_op above_op below_op upper_offset_mv lower_offset_mv

* spectra in V/sqrt(Hz), the comparators' input-referred with their output noise
noise v(above_quiet) vin_upper dec 20 1 1e9
setplot previous
wrdata upper_noise.txt onoise_spectrum inoise_spectrum
noise v(below_quiet) vin_lower dec 20 1 1e9
setplot previous
wrdata lower_noise.txt onoise_spectrum inoise_spectrum
* the thresholds alone, and each crossing whole with its threshold and comparator as they load each other
alter vcap dc = $upper_trip
op
let above_crossing = v(above)
print above_crossing
noise v(above) vcap dec 20 1 1e9
setplot previous
wrdata upper_crossing.txt onoise_spectrum inoise_spectrum
noise v(v1) vprobe dec 20 1 1e9
setplot previous
wrdata v1_noise.txt onoise_spectrum
* the swing's flicker moves the whole period, and is taken at the upper crossing
noise v(v1,v2) vprobe dec 20 1 1e9
setplot previous
wrdata swing_noise.txt onoise_spectrum
alter vcap dc = $lower_trip
op
let below_crossing = v(below)
print below_crossing
noise v(below) vcap dec 20 1 1e9
setplot previous
wrdata lower_crossing.txt onoise_spectrum inoise_spectrum
noise v(v2) vprobe dec 20 1 1e9
setplot previous
wrdata v2_noise.txt onoise_spectrum
.endc
.end
