pomtic_v2i currents, enable start-up, supply sensitivity and discharge copy headroom

* supplies
vsupply vdd 0 {vdd}
vmeter_supply vdd vdd_cell 0

* stimulus
ven en_source 0 pulse(0 {vdd} 5u 1n 1n 1 2)
ren en_source en 1k
vreference vref_source 0 {vref}
rreference vref_source vref 10k
creference vref 0 2p

* bias
xbias vdd 0 en nbias pbias pomtic_bias

* dut
xdut vdd_cell 0 en nbias pbias vref res res ich idis pomtic_v2i
vcharge ich 0 0.25
vdischarge idis 0 pwl(0 0.15 100u 0.15 100.01u 0.08 200u 0.4)

* wire loads of the block
xwire_gate xdut.gate 0 cparasitic c=10f
xwire_output xdut.output 0 cparasitic c=3f
xwire_sense res 0 cparasitic c=5f
xwire_tail xdut.tail 0 cparasitic c=3f
xwire_diode xdut.diode 0 cparasitic c=3f

* resistor
xwire_res res 0 cparasitic c=20f
xr1 res r1 0 rppd w=0.5u l=246u
xr2 r1 r2 0 rppd w=0.5u l=246u
xr3 r2 r3 0 rppd w=0.5u l=246u
xr4 r3 r4 0 rppd w=0.5u l=246u
xr5 r4 r5 0 rppd w=0.5u l=246u
xr6 r5 r6 0 rppd w=0.5u l=246u
xr7 r6 r7 0 rppd w=0.5u l=246u
xr8 r7 r8 0 rppd w=0.5u l=246u
xr9 r8 r9 0 rppd w=0.5u l=246u
xr10 r9 r10 0 rppd w=0.5u l=246u
xr11 r10 r11 0 rppd w=0.5u l=246u
xr12 r11 r12 0 rppd w=0.5u l=246u
xr13 r12 r13 0 rppd w=0.5u l=246u
xr14 r13 r14 0 rppd w=0.5u l=246u
xr15 r14 r15 0 rppd w=0.5u l=246u
xr16 r15 rbottom 0 rppd w=0.5u l=246u
vmeter rbottom 0 0
xwire_line r8 0 cparasitic c=20f
xdummy1 0 0 0 rppd w=0.5u l=246u
xdummy2 0 0 0 rppd w=0.5u l=246u

* measures
.control
save i(vmeter) i(vcharge) i(vdischarge) i(vmeter_supply) idis
tran 20n 200u 0 100n

* enable at 5 us, settled by 90 us
meas tran i_r_a avg i(vmeter) from=90u to=100u
meas tran i_charge_a avg i(vcharge) from=90u to=100u
meas tran i_discharge_a avg i(vdischarge) from=90u to=100u
meas tran i_supply_a avg i(vmeter_supply) from=90u to=100u
meas tran i_off_a avg i(vmeter_supply) from=3u to=5u
let i_r_na = i_r_a*1e9
let ich_na = i_charge_a*1e9
let idis_na = -i_discharge_a*1e9
let supply_na = i_supply_a*1e9
let off_na = i_off_a*1e9
print i_r_na ich_na idis_na supply_na off_na

* start-up, last time outside 1 % of the settled current
let error = abs(i(vmeter)/i_r_a - 1)
let last = 0
let k = 0
let n = length(time)
while k < n
  if time[k] < 100u
    if error[k] > 0.01
      let last = time[k]
    end
  end
  let k = k + 1
end
let startup_us = (last - 5u)*1e6
print startup_us

* discharge copy against its drain voltage, on the ramp from 100 to 200 us
meas tran idis_100mv_a find i(vdischarge) when v(idis)=0.10 rise=1
meas tran idis_120mv_a find i(vdischarge) when v(idis)=0.12 rise=1
meas tran idis_400mv_a find i(vdischarge) at=199.9u
let idis_ratio_100mv = idis_100mv_a/idis_400mv_a
let idis_ratio_120mv = idis_120mv_a/idis_400mv_a
print idis_ratio_100mv idis_ratio_120mv

* supply sensitivity at 27 C, en follows the supply
option temp=27
alter vsupply dc=1.08
alter @ven[pulse] = [ 0 1.08 5u 1n 1n 1 2 ]
tran 20n 100u 0 100n
meas tran low_r_a avg i(vmeter) from=90u to=100u
meas tran low_charge_a avg i(vcharge) from=90u to=100u
meas tran low_discharge_a avg i(vdischarge) from=90u to=100u
alter vsupply dc=1.2
alter @ven[pulse] = [ 0 1.2 5u 1n 1n 1 2 ]
tran 20n 100u 0 100n
meas tran mid_r_a avg i(vmeter) from=90u to=100u
meas tran mid_charge_a avg i(vcharge) from=90u to=100u
meas tran mid_discharge_a avg i(vdischarge) from=90u to=100u
alter vsupply dc=1.32
alter @ven[pulse] = [ 0 1.32 5u 1n 1n 1 2 ]
tran 20n 100u 0 100n
meas tran high_r_a avg i(vmeter) from=90u to=100u
meas tran high_charge_a avg i(vcharge) from=90u to=100u
meas tran high_discharge_a avg i(vdischarge) from=90u to=100u
let i_r_supply_ppm = (tran4.high_r_a - tran2.low_r_a)/tran3.mid_r_a*1e6
let ich_supply_ppm = (tran4.high_charge_a - tran2.low_charge_a)/tran3.mid_charge_a*1e6
let idis_supply_ppm = (tran4.high_discharge_a - tran2.low_discharge_a)/tran3.mid_discharge_a*1e6
print i_r_supply_ppm ich_supply_ppm idis_supply_ppm
.endc
.end
