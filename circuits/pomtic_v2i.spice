.subckt pomtic_v2i vdd vss en nbias pbias vref res sense ich idis

* enable
xenable_n enable_b en vss vss sg13_lv_nmos w=0.5u l=0.5u
xenable_p enable_b en vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* amplifier
* sense is a kelvin tap on the top of r, where the loop bench opens the loop
* the tail's source sits on a pmos in triode, which cuts the amplifier's current by about a third while the bias
* start-up kick holds pbias low
xtail tail pbias degenerate vdd sg13_lv_pmos w=1.1u l=8u $ near 100 nA over the drop of xdegenerate
xdegenerate degenerate vss vdd vdd sg13_lv_pmos w=0.3u l=2u $ gate on vss, about 70 kOhm at the settled current
xinput_sense diode sense tail tail sg13_lv_pmos w=8u l=16u $ weak inversion, keeps tail headroom at ss
xinput_ref output vref tail tail sg13_lv_pmos w=8u l=16u
xload_diode_bottom diode_mid diode vss vss sg13_lv_nmos w=0.3u l=60u
xload_diode_top diode diode diode_mid vss sg13_lv_nmos w=3u l=6u
xload_out_bottom out_mid diode vss vss sg13_lv_nmos w=0.3u l=60u $ self-cascode pair, a plain nmos load gives only 40 dB
xload_out_top output diode out_mid vss sg13_lv_nmos w=3u l=6u

* off state
* the gate is pulled to vdd through the input pair otherwise, so the amplifier output is cut from it while en is low
xconnect gate en output vss sg13_lv_nmos w=0.5u l=0.5u
xoff gate en vdd vdd sg13_lv_pmos w=0.3u l=4u $ long, its leakage reaches the pass gate

* pass device, five copy units
xpass1 res gate vdd vdd sg13_lv_pmos w=0.3u l=48u $ vsg 0.70 V at ff keeps the input pair saturated, small area for gate leakage
xpass2 res gate vdd vdd sg13_lv_pmos w=0.3u l=48u
xpass3 res gate vdd vdd sg13_lv_pmos w=0.3u l=48u
xpass4 res gate vdd vdd sg13_lv_pmos w=0.3u l=48u
xpass5 res gate vdd vdd sg13_lv_pmos w=0.3u l=48u

* compensation
xmiller gate zero cap_cmim w=38.7u l=38.7u $ 2.25 pF, keeps 60 degrees at ff with the pass devices non-quasi-static
xnull zero damping vss rppd w=0.6u l=240u b=15 $ 1.7 MOhm, well above 1/gm of the pass device, puts the zero in the left half plane
* the capacitor is held near its working voltage while en is low, so en rising does not kick res below vss
xnull_switch damping en res vss sg13_lv_nmos w=0.5u l=0.5u
xzero_off zero en vdd vdd sg13_lv_pmos w=0.3u l=4u $ long, its leakage flows into res

* charge copy
xcharge ich gate vdd vdd sg13_lv_pmos w=0.3u l=48u

* discharge copy
xfeed sink gate vdd vdd sg13_lv_pmos w=0.3u l=48u
xsink_diode sink sink vss vss sg13_lv_nmos w=3.5u l=70u $ weak inversion, saturated from 0.1 V, and small enough that sink settles within the first ramp
xdischarge idis sink vss vss sg13_lv_nmos w=3.5u l=70u

* preset timer
* the timer runs from pbias, which the bias start-up kick pulls low, so the window closes 1.0 to 3.8 us after an
* enable edge and 2.3 to 3.7 us after the end of a supply ramp, while nbias is still above its settled value
xtimer hold pbias vdd vdd sg13_lv_pmos w=0.3u l=16u $ long, slows the ramp of hold
xtimer_cap hold vss cap_cmim w=20u l=20u $ 0.6 pF
xtimer_reset hold enable_b vss vss sg13_lv_nmos w=0.5u l=0.5u
xhold_n hold_b hold vss vss sg13_lv_nmos w=0.3u l=8u $ long, hold ramps slowly through the threshold
xhold_p hold_b hold vdd vdd sg13_lv_pmos w=0.3u l=8u

* replica
* with nbias still high the replica pulls the gate below its working level, so its sink is narrow
xreplica1 replica replica vdd vdd sg13_lv_pmos w=0.3u l=48u $ same five units as the pass device
xreplica2 replica replica vdd vdd sg13_lv_pmos w=0.3u l=48u
xreplica3 replica replica vdd vdd sg13_lv_pmos w=0.3u l=48u
xreplica4 replica replica vdd vdd sg13_lv_pmos w=0.3u l=48u
xreplica5 replica replica vdd vdd sg13_lv_pmos w=0.3u l=48u
xreplica_sink replica_tail nbias vss vss sg13_lv_nmos w=1.4u l=8u $ narrow, a kicked nbias presets the gate less deep
xreplica_switch replica hold_b replica_tail vss sg13_lv_nmos w=0.5u l=0.5u
xpreset gate hold_b replica vss sg13_lv_nmos w=0.3u l=2u

.ends pomtic_v2i
