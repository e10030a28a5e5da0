pomtic_vtgen thresholds against the thresholds of n1 and n3 over temperature

* supplies
vdd vdd 0 pwl(0 0 1u {vdd})
vgen vddgen 0 pwl(0 0 1u {vdd})
vbias vddtap 0 pwl(0 0 1u {vdd})
renable vdd en 10k

* dut
xbias vdd 0 en nbias pbias pomtic_bias
xgen vddgen 0 pbias v1 v2 pomtic_vtgen

* loads
* 0.1 pF stands for each comparator's input gates, and four units for the other blocks on pbias
xcomp1 v1 0 cparasitic c=100f
xcomp2 v2 0 cparasitic c=100f
xwire pbias 0 cparasitic c=50f
xothers tap pbias vddtap vddtap sg13_lv_pmos w=4u l=8u
vtap tap 0 0.6

* threshold probes at 50 mV drain, n1's stack for v1 and n3's for v2
vgate gate 0 0.4
vdrain drain 0 0.05
xprobea drain gate probe_1 0 sg13_lv_nmos w=6.4u l=0.35u
xprobeb probe_1 gate probe_2 0 sg13_lv_nmos w=6.4u l=0.35u
xprobec probe_2 gate probe_3 0 sg13_lv_nmos w=6.4u l=0.35u
xprobed probe_3 gate probe_4 0 sg13_lv_nmos w=6.4u l=0.35u
xprobee probe_4 gate probe_5 0 sg13_lv_nmos w=6.4u l=0.35u
xprobef probe_5 gate probe_6 0 sg13_lv_nmos w=6.4u l=0.35u
xprobeg probe_6 gate probe_7 0 sg13_lv_nmos w=6.4u l=0.35u
xprobeh probe_7 gate 0 0 sg13_lv_nmos w=6.4u l=0.35u
vdrain3 drain3 0 0.05
xprobe3a drain3 gate probe3_1 0 sg13_lv_nmos w=17.5u l=0.3u
xprobe3b probe3_1 gate probe3_2 0 sg13_lv_nmos w=17.5u l=0.3u
xprobe3c probe3_2 gate probe3_3 0 sg13_lv_nmos w=17.5u l=0.3u
xprobe3d probe3_3 gate 0 0 sg13_lv_nmos w=17.5u l=0.3u

* measures
.control
set num_threads=1
save v(v1) v(v2) i(vgen) i(vdrain) i(vdrain3) v(gate)

* vtn by linear extrapolation at maximum gm: vgs(gm max) - id/gm max - vds/2
* one transient a temperature, because an operating point can settle the beta multiplier at zero current
let temps = vector(9)
let temps[0] = -1
let temps[1] = 0
let temps[2] = 10
let temps[3] = 20
let temps[4] = 30
let temps[5] = 40
let temps[6] = 50
let temps[7] = 60
let temps[8] = 70
let v1t = vector(9)
let v2t = vector(9)
let vtnt = vector(9)
let vtn3t = vector(9)
let supplyt = vector(9)
let settlet = vector(9)
let failed = 0
let k = 0
while k < 9
  if k > 0
    let tnow = temps[k]
    option temp=$&tnow
  end

  tran 20n 50u
  let swing = v(v1) - v(v2)
  meas tran v1_final_v avg v(v1) from=40u to=50u
  meas tran v2_final_v avg v(v2) from=40u to=50u
  meas tran supply_final_a avg i(vgen) from=40u to=50u
  let low = 0.99*(v1_final_v - v2_final_v)
  let high = 1.01*(v1_final_v - v2_final_v)
  let settle_low_s = -1
  let settle_high_s = 0
  meas tran settle_low_s when swing=low cross=last
  meas tran settle_high_s when swing=high cross=last
  if settle_high_s < settle_low_s
    let settle_high_s = settle_low_s
  end
  set v1s = $&v1_final_v
  set v2s = $&v2_final_v
  set supplys = $&supply_final_a
  set settles = $&settle_high_s
  set lows = $&settle_low_s

  dc vgate 0 1.2 0.002
  let id = -i(vdrain)
  let gm = deriv(id)
  let gm_max_siemens = -1
  let gate_low_v = -1
  let gate_high_v = -1
  meas dc gm_max_siemens max gm
  meas dc gate_low_v find v(gate) when gm=gm_max_siemens*0.999 rise=1
  meas dc gate_high_v find v(gate) when gm=gm_max_siemens*0.999 fall=1
  let vgm = (gate_low_v + gate_high_v)/2
  meas dc drain_at_gm_a find id at=$&vgm
  let vtnow = vgm - drain_at_gm_a/gm_max_siemens - 0.025
  set vtns = $&vtnow
  set vgas = $&gate_low_v
  set vgbs = $&gate_high_v

  let id = -i(vdrain3)
  let gm = deriv(id)
  let gm_max_siemens = -1
  let gate_low_v = -1
  let gate_high_v = -1
  meas dc gm_max_siemens max gm
  meas dc gate_low_v find v(gate) when gm=gm_max_siemens*0.999 rise=1
  meas dc gate_high_v find v(gate) when gm=gm_max_siemens*0.999 fall=1
  let vgm = (gate_low_v + gate_high_v)/2
  meas dc drain_at_gm_a find id at=$&vgm
  let vtnow = vgm - drain_at_gm_a/gm_max_siemens - 0.025
  set vtn3s = $&vtnow
  set vga3s = $&gate_low_v
  set vgb3s = $&gate_high_v

  setplot const
  if $lows < 0 or $vgas < 0 or $vgbs < 0 or $vga3s < 0 or $vgb3s < 0
    let failed = failed + 1
  end
  let v1t[k] = $v1s
  let v2t[k] = $v2s
  let vtnt[k] = $vtns
  let vtn3t[k] = $vtn3s
  let supplyt[k] = -$supplys
  let settlet[k] = $settles
  let k = k + 1
end

* two-point line through 10 and 60 C, largest deviation of v1 - v2 from it in C
let swingt = v1t - v2t
let slope = (swingt[7] - swingt[2])/50
let swing_tc_pct_per_k = 100*slope/((swingt[7] + swingt[2])/2)
let worst = 0
let k = 1
while k < 9
  let deviation = abs((swingt[k] - swingt[2] - slope*(temps[k] - 10))/slope)
  if deviation > worst
    let worst = deviation
  end
  let k = k + 1
end

if failed > 0
  echo error = a measure failed
  let worst = 1000
end

let v1_v = v1t[0]
let v2_v = v2t[0]
let vtn_v = vtnt[0]
let v1_ratio = v1_v/vtn_v
let vtn3_v = vtn3t[0]
let v2_ratio = v2_v/vtn3_v
let swing_mv = 1000*(v1_v - v2_v)
let supply_na = 1e9*supplyt[0]
let settle_us = 1e6*settlet[0]
let v1_0c_v = v1t[1]
let v2_0c_v = v2t[1]
let vtn_0c_v = vtnt[1]
let v1_ratio_0c = v1_0c_v/vtn_0c_v
let vtn3_0c_v = vtn3t[1]
let v2_ratio_0c = v2_0c_v/vtn3_0c_v
let v1_70c_v = v1t[8]
let v2_70c_v = v2t[8]
let vtn_70c_v = vtnt[8]
let v1_ratio_70c = v1_70c_v/vtn_70c_v
let vtn3_70c_v = vtn3t[8]
let v2_ratio_70c = v2_70c_v/vtn3_70c_v
let swing_trim_c = worst
echo v1_v = $&v1_v
echo v2_v = $&v2_v
echo vtn_v = $&vtn_v
echo vtn3_v = $&vtn3_v
echo v1_ratio = $&v1_ratio
echo v2_ratio = $&v2_ratio
echo swing_mv = $&swing_mv
echo supply_na = $&supply_na
echo settle_us = $&settle_us
echo v1_0c_v = $&v1_0c_v
echo v2_0c_v = $&v2_0c_v
echo vtn_0c_v = $&vtn_0c_v
echo vtn3_0c_v = $&vtn3_0c_v
echo v1_ratio_0c = $&v1_ratio_0c
echo v2_ratio_0c = $&v2_ratio_0c
echo v1_70c_v = $&v1_70c_v
echo v2_70c_v = $&v2_70c_v
echo vtn_70c_v = $&vtn_70c_v
echo vtn3_70c_v = $&vtn3_70c_v
echo v1_ratio_70c = $&v1_ratio_70c
echo v2_ratio_70c = $&v2_ratio_70c
echo swing_tc_pct_per_k = $&swing_tc_pct_per_k
echo swing_trim_c = $&swing_trim_c
.endc

.end
