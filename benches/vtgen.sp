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
  meas tran v1fin avg v(v1) from=40u to=50u
  meas tran v2fin avg v(v2) from=40u to=50u
  meas tran supplyfin avg i(vgen) from=40u to=50u
  let low = 0.99*(v1fin - v2fin)
  let high = 1.01*(v1fin - v2fin)
  let tlow = -1
  let thigh = 0
  meas tran tlow when swing=low cross=last
  meas tran thigh when swing=high cross=last
  if thigh < tlow
    let thigh = tlow
  end
  set v1s = $&v1fin
  set v2s = $&v2fin
  set supplys = $&supplyfin
  set settles = $&thigh
  set lows = $&tlow

  dc vgate 0 1.2 0.002
  let id = -i(vdrain)
  let gm = deriv(id)
  let gmx = -1
  let vga = -1
  let vgb = -1
  meas dc gmx max gm
  meas dc vga find v(gate) when gm=gmx*0.999 rise=1
  meas dc vgb find v(gate) when gm=gmx*0.999 fall=1
  let vgm = (vga + vgb)/2
  meas dc idm find id at=$&vgm
  let vtnow = vgm - idm/gmx - 0.025
  set vtns = $&vtnow
  set vgas = $&vga
  set vgbs = $&vgb

  let id = -i(vdrain3)
  let gm = deriv(id)
  let gmx = -1
  let vga = -1
  let vgb = -1
  meas dc gmx max gm
  meas dc vga find v(gate) when gm=gmx*0.999 rise=1
  meas dc vgb find v(gate) when gm=gmx*0.999 fall=1
  let vgm = (vga + vgb)/2
  meas dc idm find id at=$&vgm
  let vtnow = vgm - idm/gmx - 0.025
  set vtn3s = $&vtnow
  set vga3s = $&vga
  set vgb3s = $&vgb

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
let swing_tc_pct = 100*slope/((swingt[7] + swingt[2])/2)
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

let v1 = v1t[0]
let v2 = v2t[0]
let vtn = vtnt[0]
let v1_ratio = v1/vtn
let vtn3 = vtn3t[0]
let v2_ratio = v2/vtn3
let swing_mv = 1000*(v1 - v2)
let supply_na = 1e9*supplyt[0]
let settle_us = 1e6*settlet[0]
let v1_0c = v1t[1]
let v2_0c = v2t[1]
let vtn_0c = vtnt[1]
let v1_ratio_0c = v1_0c/vtn_0c
let vtn3_0c = vtn3t[1]
let v2_ratio_0c = v2_0c/vtn3_0c
let v1_70c = v1t[8]
let v2_70c = v2t[8]
let vtn_70c = vtnt[8]
let v1_ratio_70c = v1_70c/vtn_70c
let vtn3_70c = vtn3t[8]
let v2_ratio_70c = v2_70c/vtn3_70c
let swing_trim_c = worst
echo v1 = $&v1
echo v2 = $&v2
echo vtn = $&vtn
echo vtn3 = $&vtn3
echo v1_ratio = $&v1_ratio
echo v2_ratio = $&v2_ratio
echo swing_mv = $&swing_mv
echo supply_na = $&supply_na
echo settle_us = $&settle_us
echo v1_0c = $&v1_0c
echo v2_0c = $&v2_0c
echo vtn_0c = $&vtn_0c
echo vtn3_0c = $&vtn3_0c
echo v1_ratio_0c = $&v1_ratio_0c
echo v2_ratio_0c = $&v2_ratio_0c
echo v1_70c = $&v1_70c
echo v2_70c = $&v2_70c
echo vtn_70c = $&vtn_70c
echo vtn3_70c = $&vtn3_70c
echo v1_ratio_70c = $&v1_ratio_70c
echo v2_ratio_70c = $&v2_ratio_70c
echo swing_tc_pct = $&swing_tc_pct
echo swing_trim_c = $&swing_trim_c
.endc

.end
