.subckt pomtic_bias vdd vss en nbias pbias

* beta multiplier
* xm1, xm3 and xm4 are two by two arrays of segments, series pairs in parallel, so that they keep the unit's
* ratio and segment length at four times its area for matching.
xm1a nbias nbias m1a vss sg13_lv_nmos w=1.16u l=8u $ wider than a unit so that a unit at mid-supply sinks the pbias current despite DIBL
xm1b m1a nbias vss vss sg13_lv_nmos w=1.16u l=8u
xm1c nbias nbias m1c vss sg13_lv_nmos w=1.16u l=8u
xm1d m1c nbias vss vss sg13_lv_nmos w=1.16u l=8u
xm2a drain nbias source vss sg13_lv_nmos w=1u l=8u $ eight units for ratio 8
xm2b drain nbias source vss sg13_lv_nmos w=1u l=8u
xm2c drain nbias source vss sg13_lv_nmos w=1u l=8u
xm2d drain nbias source vss sg13_lv_nmos w=1u l=8u
xm2e drain nbias source vss sg13_lv_nmos w=1u l=8u
xm2f drain nbias source vss sg13_lv_nmos w=1u l=8u
xm2g drain nbias source vss sg13_lv_nmos w=1u l=8u
xm2h drain nbias source vss sg13_lv_nmos w=1u l=8u
xm3a pbias pbias m3a vdd sg13_lv_pmos w=1u l=8u $ unit segments
xm3b m3a pbias vdd vdd sg13_lv_pmos w=1u l=8u
xm3c pbias pbias m3c vdd sg13_lv_pmos w=1u l=8u
xm3d m3c pbias vdd vdd sg13_lv_pmos w=1u l=8u
xm4a nbias pbias m4a vdd sg13_lv_pmos w=1u l=8u
xm4b m4a pbias vdd vdd sg13_lv_pmos w=1u l=8u
xm4c nbias pbias m4c vdd sg13_lv_pmos w=1u l=8u
xm4d m4c pbias vdd vdd sg13_lv_pmos w=1u l=8u

* resistor, six units of the core resistor
xr1 source r1 vss rppd w=0.5u l=246u
xr2 r1 r2 vss rppd w=0.5u l=246u
xr3 r2 r3 vss rppd w=0.5u l=246u
xr4 r3 r4 vss rppd w=0.5u l=246u
xr5 r4 r5 vss rppd w=0.5u l=246u
xr6 r5 vss vss rppd w=0.5u l=246u

* enable
xenable_p enable_n en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xenable_n enable_n en vss vss sg13_lv_nmos w=0.5u l=0.5u
xpbias_off pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xnbias_off nbias enable_n vss vss sg13_lv_nmos w=0.5u l=0.5u
xcut pbias en drain vss sg13_lv_nmos w=2u l=0.5u $ cuts the xm2 branch, which leaks 10 nA through r when fast and hot

* start-up
* kick is precharged while en is low and follows vdd through the capacitor on a supply ramp. Once nbias is up,
* xkick_clear empties it, so the branch draws no current in operation.
xkick_precharge kick en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xkick_capacitor vdd kick cap_cmim w=6u l=6u $ 54 fF, about ten times the kick node parasitics
xkick_clear kick nbias vss vss sg13_lv_nmos w=1u l=1u
xkick_switch pbias kick switch vss sg13_lv_nmos w=0.5u l=0.5u
xkick_enable switch en vss vss sg13_lv_nmos w=0.5u l=0.5u

.ends pomtic_bias
