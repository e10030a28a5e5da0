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
vrun run_source 0 pwl(0 0 10u 0 10.005u {vdd})
rrun run_source run 1k
crun run 0 5f
rfine fine 0 1k
cfine fine 0 5f

* logic inputs
* a window of more than a few uV lets a step land in the unknown state, and Verilog then sees
* two rising edges (0 to x, x to 1), so each edge is counted once only with this narrow window
.model input_bridge adc_bridge in_low={vdd / 2 - 1u} in_high={vdd / 2 + 1u} rise_delay=1n fall_delay=1n
ainputs [clock reset run fine osc_buffered] [clock_d reset_d run_d fine_d osc_d] input_bridge

* conversion logic
.model control d_cosim simulation="ivlng" delay=10n sim_args=["$ROOT/build/cosim/pomtic_ctrl.vvp"]
acontrol [clock_d reset_d run_d fine_d osc_d] [enable_d c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid_d overflow_d] control

* logic outputs
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
aoutputs [enable_d c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid_d overflow_d]
+ [enable_logic b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 valid overflow] output_bridge

* core_en drives en through a standard cell
xenable en enable_logic logic 0 sg13g2_buf_1

.tran 50n 2.1m
.control
save v(clock) v(valid) v(osc_buffered) v(vdd) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16)
* halt at valid, then run on for six periods of the oscillator as it ran before valid
stop when v(valid) > 0.5
run
meas tran valid_rise when v(valid)=0.5 rise=1
meas tran early2 when v(osc_buffered)=0.6 rise=2
meas tran early6 when v(osc_buffered)=0.6 rise=6
let target = valid_rise + 6.5 * (early6 - early2) / 4 + 2u
delete all
stop when time > $&target
resume
meas tran clock10 when v(clock)=0.6 rise=10
meas tran clock20 when v(clock)=0.6 rise=20
meas tran valid_fall when v(valid)=0.6 fall=1
meas tran supply find v(vdd) at=$&valid_fall
let bits = 0
let weight = 1
* a ">" in a let line reads as output redirection, so each bit level is rounded instead
foreach node b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
  meas tran level find v($node) at=$&valid_fall
  let bits = bits + weight * floor(level / supply + 0.5)
  let weight = weight * 2
end
* the settled period, four periods after the conversion
meas tran second when v(osc_buffered)=0.6 rise=2 td=$&valid_rise
meas tran sixth when v(osc_buffered)=0.6 rise=6 td=$&valid_rise
let count = bits
let period_us = (sixth - second) / 4 * 1e6
let clock_us = (clock20 - clock10) / 10 * 1e6
let expected = 64 * period_us / clock_us
let count_error_lsb = abs(count - expected)
let conversion_us = valid_rise * 1e6 - 10
print count expected period_us count_error_lsb conversion_us
.endc
.end
