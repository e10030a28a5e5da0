.subckt pomtic_vtgen vdd vss pbias v1 v2

* p1, three unit sources
xp1a v1 pbias vdd vdd sg13_lv_pmos w=1u l=8u $ unit pmos
xp1b v1 pbias vdd vdd sg13_lv_pmos w=1u l=8u
xp1c v1 pbias vdd vdd sg13_lv_pmos w=1u l=8u

* n1
xn1a v1 v1 n1_1 vss sg13_lv_nmos w=6.4u l=0.35u $ eight series segments keep the high threshold of a 0.35u channel and average its mismatch over 18 um2
xn1b n1_1 v1 n1_2 vss sg13_lv_nmos w=6.4u l=0.35u $ runs below its own threshold at every corner, narrow enough to hold V1 under 0.34 V when slow and cold
xn1c n1_2 v1 n1_3 vss sg13_lv_nmos w=6.4u l=0.35u
xn1d n1_3 v1 n1_4 vss sg13_lv_nmos w=6.4u l=0.35u
xn1e n1_4 v1 n1_5 vss sg13_lv_nmos w=6.4u l=0.35u
xn1f n1_5 v1 n1_6 vss sg13_lv_nmos w=6.4u l=0.35u
xn1g n1_6 v1 n1_7 vss sg13_lv_nmos w=6.4u l=0.35u
xn1h n1_7 v1 vss vss sg13_lv_nmos w=6.4u l=0.35u

* n2
xn2a load v1 n2_1 vss sg13_lv_nmos w=30u l=3.5u $ two series segments shield the lower one from the drain, which cancels the supply drift of V1
xn2b n2_1 v1 v2 vss sg13_lv_nmos w=30u l=3.5u $ w/l of 4.3. a single 7u channel lets V2 follow vdd by 0.7 %

* n3
xn3a v2 v2 n3_1 vss sg13_lv_nmos w=17.5u l=0.3u $ short segments, so their reverse short-channel threshold holds V2 above 0.12 V when fast and hot
xn3b n3_1 v2 n3_2 vss sg13_lv_nmos w=17.5u l=0.3u $ w/l of 14.6 keeps 33 nA in the branch when slow and cold. shorter segments bend V1 - V2 more when fast and hot
xn3c n3_2 v2 n3_3 vss sg13_lv_nmos w=17.5u l=0.3u
xn3d n3_3 v2 vss vss sg13_lv_nmos w=17.5u l=0.3u

* p2
xp2 load load vdd vdd sg13_lv_pmos w=1u l=8u $ diode load

.ends pomtic_vtgen
