.subckt pomtic_latch vdd vss en above below ich idis cap osc

* enable, buffered so that the latch edges do not kick the en pin
xenable_n enable_b en vss vss sg13_lv_nmos w=0.3u l=0.13u
xenable_p enable_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenable_buffer_n enable enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xenable_buffer_p enable enable_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* reset side, q = nor(below, enable_b, qb)
xreset_below_n q below vss vss sg13_lv_nmos w=1u l=0.13u $ strong pull-down puts the trip point near vtn, not vdd/2
xreset_enable_n q enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xreset_hold_n q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xreset_below_p q_top below vdd vdd sg13_lv_pmos w=0.15u l=2u
xreset_enable_p q_mid enable_b q_top vdd sg13_lv_pmos w=0.5u l=0.13u
xreset_hold_p q qb q_mid vdd sg13_lv_pmos w=0.5u l=0.13u

* set side, qb = not(above and enable or q)
xset_above_n qb_low above vss vss sg13_lv_nmos w=1u l=0.13u $ strong pull-down, as on the reset side
xset_enable_n qb enable qb_low vss sg13_lv_nmos w=1u l=0.13u
xset_hold_n qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xset_hold_p qb_top q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xset_above_p qb above qb_top vdd sg13_lv_pmos w=0.15u l=2u
xset_enable_p qb enable qb_top vdd sg13_lv_pmos w=0.5u l=0.13u

* charge steering, on = nand(enable, qb)
xcharge_nand_n1 charge_on_b enable nand_low vss sg13_lv_nmos w=0.3u l=0.13u
xcharge_nand_n2 nand_low qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xcharge_nand_p1 charge_on_b enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcharge_nand_p2 charge_on_b qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcharge_inv_n charge_off_b charge_on_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xcharge_inv_p charge_off_b charge_on_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* the charge switch and its dump are equal and saturated with the gate at vss, so ich stays at one vsg in both
* states. Their well sits on ich, so that vsg does not follow vdd through the body effect.
xcharge_cap cap charge_on_b ich ich sg13_lv_pmos w=0.3u l=10u $ narrow and long, so ich stays 0.1 V above v1 at ff with a small gate
xcharge_dump vss charge_off_b ich ich sg13_lv_pmos w=0.3u l=10u

* discharge steering
xdischarge_cap cap q idis vss sg13_lv_nmos w=0.15u l=0.13u $ small gate, whose tunnelling current from vdd would load cap
xdischarge_dump hold qb idis vss sg13_lv_nmos w=0.15u l=0.13u

* the follower holds the idle discharge copy near v1, one vgs below ich and independent of vdd
xhold vdd ich hold vss sg13_lv_nmos w=1u l=2u

* reset
xreset_top cap enable_b reset_mid vss sg13_lv_nmos w=0.3u l=1u
xreset_bottom reset_mid enable_b vss vss sg13_lv_nmos w=0.3u l=1u
xreset_guard reset_mid enable_b vdd vdd sg13_lv_pmos w=0.15u l=1u $ lifts the middle node so the off switch sees a negative vgs from cap

* output
* osc follows q, which below and en reset, so a start-up pulse on both comparator outputs leaves osc low
xbuffer_n q_b q vss vss sg13_lv_nmos w=0.3u l=0.13u
xbuffer_p q_b q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xout_n osc q_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xout_p osc q_b vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends pomtic_latch
