.subckt pomtic_comp vdd vss nbias pbias inp inn out

* tail, three unit sources
xtail1 tail pbias vdd vdd sg13_lv_pmos w=1u l=8u $ a fourth unit bows the reading at ff and takes 0.24 uW
xtail2 tail pbias vdd vdd sg13_lv_pmos w=1u l=8u
xtail3 tail pbias vdd vdd sg13_lv_pmos w=1u l=8u

* input pair
xinput_plus first inp tail tail sg13_lv_pmos w=20u l=2u $ 40 um2 for 0.5 mV sigma, wide rather than long so the pair stays in weak inversion, well on the tail for headroom at ss
xinput_minus diode inn tail tail sg13_lv_pmos w=20u l=2u

* mirror
xload_diode diode diode vss vss sg13_lv_nmos w=6u l=12u $ 72 um2 for 0.6 mV sigma, low vgs keeps the pair saturated at v2
xload_out first diode vss vss sg13_lv_nmos w=6u l=12u

* gain stage, three unit sources
xgain out first vss vss sg13_lv_nmos w=0.75u l=1u $ small gate on first for speed, trips near the mirror balance
xsource1 out pbias vdd vdd sg13_lv_pmos w=1u l=8u
xsource2 out pbias vdd vdd sg13_lv_pmos w=1u l=8u
xsource3 out pbias vdd vdd sg13_lv_pmos w=1u l=8u

.ends pomtic_comp
