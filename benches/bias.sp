pomtic_bias start-up and unit current

* supplies
* copy a sees the supply ramp with en tied to vdd, copy b sees en rise with the supply up
vdda vdda 0 pwl(0 0 1u {vdd})
vddb vddb 0 {vdd}
vloada loada 0 pwl(0 0 1u {vdd})
vloadb loadb 0 {vdd}
vmida mida 0 pwl(0 0 1u {vdd/2})
vmidb midb 0 {vdd/2}
vnd nd 0 0.6

* stimulus
renablea vdda ena 10k
venable enable 0 pwl(0 0 30u 0 30.01u {vdd})
renableb enable enb 10k

* dut
xbiasa vdda 0 ena nbiasa pbiasa pomtic_bias
xbiasb vddb 0 enb nbiasb pbiasb pomtic_bias

* loads
* one unit of each kind is measured, the rest stand for the other blocks' gates
vunitpa mida unitpa 0
xunitpa unitpa pbiasa loada loada sg13_lv_pmos w=1u l=8u
xrestpa mida pbiasa loada loada sg13_lv_pmos w=7u l=8u
vunitna nd unitna 0
xunitna unitna nbiasa 0 0 sg13_lv_nmos w=1u l=8u
xrestna nd nbiasa 0 0 sg13_lv_nmos w=3u l=8u
xwirepa pbiasa 0 cparasitic c=50f
xwirena nbiasa 0 cparasitic c=50f
vunitpb midb unitpb 0
xunitpb unitpb pbiasb loadb loadb sg13_lv_pmos w=1u l=8u
xrestpb midb pbiasb loadb loadb sg13_lv_pmos w=7u l=8u
xrestnb nd nbiasb 0 0 sg13_lv_nmos w=4u l=8u
xwirepb pbiasb 0 cparasitic c=50f
xwirenb nbiasb 0 cparasitic c=50f

* measures
.control
set num_threads=1
save i(vunitpa) i(vunitna) i(vunitpb) i(vdda) i(vddb) v(xbiasa.kick)
tran 10n 60u

let unitp = -i(vunitpa)
let unitn = i(vunitna)
let unitpb = -i(vunitpb)
meas tran unit_a avg unitp from=55u to=60u
meas tran unit_n_a avg unitn from=55u to=60u
meas tran unit_enable_a avg unitpb from=55u to=60u
meas tran supply_a avg i(vdda) from=55u to=60u
meas tran off_a avg i(vddb) from=20u to=29u
meas tran kick_v max v(xbiasa.kick) from=55u to=60u

let lowa = 0.99*unit_a
let higha = 1.01*unit_a
let lowb = 0.99*unit_enable_a
let highb = 1.01*unit_enable_a
let supply_low_s = -1
let supply_high_s = 0
let enable_low_s = -1
let enable_high_s = 30u
meas tran supply_low_s when unitp=lowa cross=last
meas tran supply_high_s when unitp=higha cross=last
meas tran enable_low_s when unitpb=lowb cross=last
meas tran enable_high_s when unitpb=highb cross=last

let settle_supply = supply_low_s
if supply_high_s > supply_low_s
  let settle_supply = supply_high_s
end
let settle_enable = enable_low_s
if enable_high_s > enable_low_s
  let settle_enable = enable_high_s
end
let settle_enable = settle_enable - 30.01u
let settle = settle_supply
if settle_enable > settle
  let settle = settle_enable
end

if supply_low_s < 0 or enable_low_s < 0
  echo error = settling band never reached
  let settle = 1
end

let unit_na = unit_a*1e9
let unit_n_na = unit_n_a*1e9
let unit_b_na = unit_enable_a*1e9
let settle_us = settle*1e6
let settle_supply_us = settle_supply*1e6
let settle_enable_us = settle_enable*1e6
let supply_na = -supply_a*1e9
let off_na = -off_a*1e9
let kick_mv = kick_v*1e3
echo unit_na = $&unit_na
echo unit_n_na = $&unit_n_na
echo unit_enable_na = $&unit_b_na
echo settle_us = $&settle_us
echo settle_supply_us = $&settle_supply_us
echo settle_enable_us = $&settle_enable_us
echo supply_na = $&supply_na
echo off_na = $&off_na
echo kick_mv = $&kick_mv
.endc

.end
