.subckt pomtic_core vdd vss en vref osc

* blocks
xbias vdd vss en nbias pbias pomtic_bias
xvtgen vdd vss pbias v1 v2 pomtic_vtgen
xv2i vdd vss en nbias pbias vref res res ich idis pomtic_v2i
xupper vdd vss nbias pbias cap v1 above pomtic_comp
xlower vdd vss nbias pbias v2 cap below pomtic_comp
xlatch vdd vss en above below ich idis cap osc pomtic_latch

* resistor, 16 series units of 125 kohm
xresistor1 res rail1 vss rppd w=0.5u l=246u $ 492 squares of 260 ohm, 2.0 Mohm in all
xresistor2 rail1 rail2 vss rppd w=0.5u l=246u
xresistor3 rail2 rail3 vss rppd w=0.5u l=246u
xresistor4 rail3 rail4 vss rppd w=0.5u l=246u
xresistor5 rail4 rail5 vss rppd w=0.5u l=246u
xresistor6 rail5 rail6 vss rppd w=0.5u l=246u
xresistor7 rail6 rail7 vss rppd w=0.5u l=246u
xresistor8 rail7 rail8 vss rppd w=0.5u l=246u
xresistor9 rail8 rail9 vss rppd w=0.5u l=246u
xresistor10 rail9 rail10 vss rppd w=0.5u l=246u
xresistor11 rail10 rail11 vss rppd w=0.5u l=246u
xresistor12 rail11 rail12 vss rppd w=0.5u l=246u
xresistor13 rail12 rail13 vss rppd w=0.5u l=246u
xresistor14 rail13 rail14 vss rppd w=0.5u l=246u
xresistor15 rail14 rail15 vss rppd w=0.5u l=246u
xresistor16 rail15 vss vss rppd w=0.5u l=246u
xresistor_dummy1 vss vss vss rppd w=0.5u l=246u $ dummy at each end of the row
xresistor_dummy2 vss vss vss rppd w=0.5u l=246u

* timing capacitor, 4 by 4 units of 250 ff in a ring of dummies
xcapacitor1 cap vss cap_cmim w=12.6u l=12.6u $ 159 um2 at 1.5 ff/um2, 3.8 pf in all, with the comparator gates an 18 us period
xcapacitor2 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor3 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor4 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor5 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor6 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor7 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor8 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor9 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor10 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor11 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor12 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor13 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor14 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor15 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor16 cap vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy1 vss vss cap_cmim w=12.6u l=12.6u $ plates tied to vss
xcapacitor_dummy2 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy3 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy4 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy5 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy6 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy7 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy8 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy9 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy10 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy11 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy12 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy13 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy14 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy15 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy16 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy17 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy18 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy19 vss vss cap_cmim w=12.6u l=12.6u
xcapacitor_dummy20 vss vss cap_cmim w=12.6u l=12.6u

* decoupling
* the comparator inputs kick v1 and v2 at each edge, and the generator's outputs are high impedance
xdecouple_v1 v1 vss cap_cmim w=20u l=20u $ 0.6 pf, holds the kick under 1 mv
xdecouple_v2 v2 vss cap_cmim w=20u l=20u
xdecouple_pbias pbias vdd cap_cmim w=14u l=14u $ 0.3 pf, to the rail that the gates are referred to
xdecouple_nbias nbias vss cap_cmim w=14u l=14u

.ends pomtic_core
