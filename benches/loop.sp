pomtic_v2i loop gain

* supplies
vsupply vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

* stimulus
vreference vref_source 0 {vref}
rreference vref_source vref 10k
creference vref 0 2p

* bias
xbias vdd 0 en nbias pbias pomtic_bias

* dut
* the loop is opened by tian injection between res and the amplifier's sense pin, which keeps the dc point
xdut vdd 0 en nbias pbias vref res sense ich idis pomtic_v2i
vinject sense res dc 0 ac 1
iinject 0 sense dc 0 ac 0
vcharge ich 0 0.25
vdischarge idis 0 0.15

* wire loads of the block
xwire_gate xdut.gate 0 cparasitic c=10f
xwire_output xdut.output 0 cparasitic c=3f
xwire_sense sense 0 cparasitic c=5f
xwire_tail xdut.tail 0 cparasitic c=3f
xwire_diode xdut.diode 0 cparasitic c=3f
xwire_res res 0 cparasitic c=20f

* resistor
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
xr16 r15 0 0 rppd w=0.5u l=246u
xwire_line r8 0 cparasitic c=20f
xdummy1 0 0 0 rppd w=0.5u l=246u
xdummy2 0 0 0 rppd w=0.5u l=246u

* measures
.control
save sense i(vinject) xdut.gate res vref
op
let res_error_mv = 1000*abs(v(res)-v(vref))
print res_error_mv
ac dec 20 0.01 100meg
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 0.01 100meg
let current_1 = ac1.i(vinject)
let voltage_1 = ac1.v(sense)
let current_2 = ac2.i(vinject)
let voltage_2 = ac2.v(sense)
let loop = -1/(1-1/(2*(current_1*voltage_2-voltage_1*current_2)+voltage_1+current_2))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
let ota = ac1.v(xdut.gate)/voltage_1
let ota_gain_db = db(ota[0])
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity_deg find loop_phase at=unity_hz
let phase_margin_deg = 180 + phase_at_unity_deg
* no figures unless the loop sits at its operating point
if op1.res_error_mv < 20
  print dc_gain_db ota_gain_db unity_hz phase_margin_deg
else
  echo loop off its operating point
end
.endc
.end
