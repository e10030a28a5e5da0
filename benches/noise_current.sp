pomtic converter current noise

* supplies
vsupply vdd 0 {vdd}
venable en 0 {vdd}
* the soc's reference is specified apart, so it is quiet here
vreference vref 0 dc {vref} ac 1

* converter on its bias, with r and the decoupling as in the core
xbias vdd 0 en nbias pbias pomtic_bias
xv2i vdd 0 en nbias pbias vref res res ich idis pomtic_v2i
xdecouple_pbias pbias vdd cap_cmim w=14u l=14u
xdecouple_nbias nbias 0 cap_cmim w=14u l=14u
xresistor1 res rail1 0 rppd w=0.5u l=246u
xresistor2 rail1 rail2 0 rppd w=0.5u l=246u
xresistor3 rail2 rail3 0 rppd w=0.5u l=246u
xresistor4 rail3 rail4 0 rppd w=0.5u l=246u
xresistor5 rail4 rail5 0 rppd w=0.5u l=246u
xresistor6 rail5 rail6 0 rppd w=0.5u l=246u
xresistor7 rail6 rail7 0 rppd w=0.5u l=246u
xresistor8 rail7 rail8 0 rppd w=0.5u l=246u
xresistor9 rail8 rail9 0 rppd w=0.5u l=246u
xresistor10 rail9 rail10 0 rppd w=0.5u l=246u
xresistor11 rail10 rail11 0 rppd w=0.5u l=246u
xresistor12 rail11 rail12 0 rppd w=0.5u l=246u
xresistor13 rail12 rail13 0 rppd w=0.5u l=246u
xresistor14 rail13 rail14 0 rppd w=0.5u l=246u
xresistor15 rail14 rail15 0 rppd w=0.5u l=246u
xresistor16 rail15 0 0 rppd w=0.5u l=246u

* each copy into the timing node through its switch in the latch, with cap held in the middle of the ramp
xcharge_switch charge 0 ich ich sg13_lv_pmos w=0.3u l=10u
xdischarge_switch discharge vdd idis 0 sg13_lv_nmos w=0.15u l=0.13u
vcharge charge 0 0.22
vdischarge discharge 0 0.22

* each copy's current over its mean, and their sum
hcharge charge_relative 0 vcharge 1
hdischarge discharge_relative 0 vdischarge 1
ecopies copies discharge_relative charge_relative 0 1

.control
set num_threads=1
set filetype=ascii
op
let charge_na = i(vcharge)*1e9
let discharge_na = -i(vdischarge)*1e9
let res_op = v(res)
print charge_na discharge_na res_op
if charge_na < 1 or discharge_na < 1
  echo "error: the converter did not start"
  quit 1
end
let charge_scale = 1/i(vcharge)
let discharge_scale = 1/i(vdischarge)
alter hcharge gain = $&charge_scale
alter hdischarge gain = $&discharge_scale

* relative spectra in 1/sqrt(Hz) with each device's sources
noise v(charge_relative) vreference dec 20 0.1 1e9 1
setplot previous
write charge_current.raw
noise v(discharge_relative) vreference dec 20 0.1 1e9 1
setplot previous
write discharge_current.raw
noise v(copies) vreference dec 20 0.1 1e9 1
setplot previous
write both_currents.raw
.endc
.end
