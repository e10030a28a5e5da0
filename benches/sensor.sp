pomtic sensor with its conversion logic

.include ../circuits/pomtic_core.spice
.include fixture.spice

* supplies
vsupply vdd 0 {vdd}

* reference clock and control pins from the soc
vclock clock_source 0 pulse(0 {vdd} {0.5 / fref} 5n 5n {0.5 / fref - 5n} {1 / fref})
rclock clock_source clock 1k
cclock clock 0 5f
vreset reset_source 0 pwl(0 0 3u 0 3.005u {vdd})
rreset reset_source reset 1k
creset reset 0 5f
* run rises once the register sequence of the stimulus file has ended
vrun run_source 0 pwl(0 0 45u 0 45.005u {vdd})
rrun run_source run 1k
crun run 0 5f
rfine fine 0 1k
cfine fine 0 5f

* logic inputs
* a window of more than a few uV lets a step land in the unknown state, and Verilog then sees
* two rising edges (0 to x, x to 1), so each edge is counted once only with this narrow window
.model input_bridge adc_bridge in_low={vdd / 2 - 1u} in_high={vdd / 2 + 1u} rise_delay=1n fall_delay=1n
ainputs [clock reset run fine osc_buffered] [clock_d reset_d run_d fine_d osc_d] input_bridge

* register port from the soc's bus, a digital stimulus written by benches/sensor.py
.model register_bus d_source(input_file="$ROOT/benches/sensor_registers.txt")
abus [write_d a2 a1 a0 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] register_bus

* conversion logic
.model control d_cosim simulation="ivlng" delay=10n sim_args=["$ROOT/build/cosim/pomtic_ctrl.vvp"]
acontrol [clock_d reset_d run_d fine_d osc_d write_d a2 a1 a0 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0]
+ [enable_d c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid_d overflow_d
+ d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 alarm_d] control

* logic outputs
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
aoutputs [enable_d c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid_d overflow_d
+ d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 alarm_d]
+ [enable_logic b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 valid overflow
+ r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 alarm] output_bridge

* core_en drives en through a standard cell
xenable en enable_logic logic 0 sg13g2_buf_1

.tran 50n 2.1m
.control
save v(clock) v(valid) v(osc_buffered) v(vdd) v(alarm)
+ v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16)
+ v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(r13) v(r14) v(r15) v(r16)
* halt after the register sequence and keep the read bus for benches/sensor.py
stop when time > 45u
run
wrdata registers.txt v(r16) v(r15) v(r14) v(r13) v(r12) v(r11) v(r10) v(r9) v(r8) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0)
delete all
* halt at valid, then run on for six periods of the oscillator as it ran before valid
stop when v(valid) > 0.5
resume
meas tran valid_rise_s when v(valid)=0.5 rise=1
meas tran osc_rise2_s when v(osc_buffered)=0.6 rise=2
meas tran osc_rise6_s when v(osc_buffered)=0.6 rise=6
let target = valid_rise_s + 6.5 * (osc_rise6_s - osc_rise2_s) / 4 + 2u
delete all
stop when time > $&target
resume
meas tran clock_rise10_s when v(clock)=0.6 rise=10
meas tran clock_rise20_s when v(clock)=0.6 rise=20
meas tran valid_fall_s when v(valid)=0.6 fall=1
meas tran supply_v find v(vdd) at=$&valid_fall_s
* a ">" in a let line reads as output redirection, so each bit level is rounded instead
let bits = 0
let weight = 1
foreach node b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
  meas tran bit_v find v($node) at=$&valid_fall_s
  let bits = bits + weight * floor(bit_v / supply_v + 0.5)
  let weight = weight * 2
end
let reading_bits = 0
let weight = 1
foreach node r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16
  meas tran bit_v find v($node) at=$&valid_fall_s
  let reading_bits = reading_bits + weight * floor(bit_v / supply_v + 0.5)
  let weight = weight * 2
end
meas tran alarm_v find v(alarm) at=$&valid_fall_s
* the settled period, four periods after the conversion
meas tran settled_rise2_s when v(osc_buffered)=0.6 rise=2 td=$&valid_rise_s
meas tran settled_rise6_s when v(osc_buffered)=0.6 rise=6 td=$&valid_rise_s
let count = bits
let reading_word = reading_bits
let period_us = (settled_rise6_s - settled_rise2_s) / 4 * 1e6
let clock_us = (clock_rise20_s - clock_rise10_s) / 10 * 1e6
let expected_count = 64 * period_us / clock_us
let count_error_lsb = abs(count - expected_count)
let conversion_us = valid_rise_s * 1e6 - 45
print count expected_count period_us count_error_lsb conversion_us reading_word alarm_v
.endc
.end
