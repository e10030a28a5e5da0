pomtic threshold and comparator noise at the crossings

* supplies
vsupply vdd 0 {vdd}
venable en 0 {vdd}

* thresholds and comparators, loaded as in the core
xbias vdd 0 en nbias pbias pomtic_bias
xvtgen vdd 0 pbias v1 v2 pomtic_vtgen
xupper vdd 0 nbias pbias cap_upper v1 above pomtic_comp
xlower vdd 0 nbias pbias v2 cap_lower below pomtic_comp
* cap meets each threshold half a period apart, so each comparator gets a driver of its own at its trip point
vcap_upper cap_upper 0 dc 0.27 ac 1
vcap_lower cap_lower 0 dc 0.17 ac 1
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

* each output over its comparator's gain from cap is the shift of its threshold, turned in sign for the upper one by
* the comparator's input order, so the swing between the crossings moves with their sum
eupper upper 0 above 0 1
elower lower 0 below 0 1
ecrossings crossings lower upper 0 1

.control
set num_threads=1
set filetype=ascii
* an operating point can settle the beta multiplier at zero current, so the bench checks v1 and v2
op
let v1_op = v(v1)
let v2_op = v(v2)
let half = v(vdd)/2
let upper_low = v1_op - 0.03
let upper_high = v1_op + 0.03
let lower_low = v2_op - 0.03
let lower_high = v2_op + 0.03
set half_value = $&half
set upper_range = ( $&upper_low $&upper_high )
set lower_range = ( $&lower_low $&lower_high )
if v1_op < 0.1 or v2_op < 0.05 or v1_op - v2_op < 0.03
  echo "error: the bias did not start"
  quit 1
end

* each comparator's input where its output crosses mid-supply
dc vcap_upper $upper_range[1] $upper_range[2] 20u
let trip = -1
meas dc trip when v(above)=$half_value
if trip < 0
  echo "error: the upper comparator did not trip"
  quit 1
end
set upper_trip = $&trip
dc vcap_lower $lower_range[1] $lower_range[2] 20u
let trip = -1
meas dc trip when v(below)=$half_value
if trip < 0
  echo "error: the lower comparator did not trip"
  quit 1
end
set lower_trip = $&trip
alter vcap_upper dc = $upper_trip
alter vcap_lower dc = $lower_trip

op
let v1_op = v(v1)
let v2_op = v(v2)
let above_crossing = v(above)
let below_crossing = v(below)
let upper_offset_mv = 1000*(v(cap_upper) - v(v1))
let lower_offset_mv = 1000*(v(v2) - v(cap_lower))
print v1_op v2_op above_crossing below_crossing upper_offset_mv lower_offset_mv

* gains well below the comparators' poles
ac lin 1 0.1 0.1
let upper_gain = real(v(above))
let lower_gain = real(v(below))
print upper_gain lower_gain
if upper_gain < 10 or lower_gain > -10
  echo "error: a comparator has no gain at its trip point"
  quit 1
end
let upper_scale = 1/upper_gain
let lower_scale = -1/lower_gain
alter eupper gain = $&upper_scale
alter elower gain = $&lower_scale

* spectra in V/sqrt(Hz) with each device's sources, from 0.1 Hz so that no flicker is extrapolated
noise v(upper) vcap_upper dec 20 0.1 1e9 1
setplot previous
write upper_crossing.raw
noise v(lower) vcap_lower dec 20 0.1 1e9 1
setplot previous
write lower_crossing.raw
noise v(crossings) vcap_upper dec 20 0.1 1e9 1
setplot previous
write crossings.raw
.endc
.end
