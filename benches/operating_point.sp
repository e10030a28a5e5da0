pomtic operating point of the running core

.include ../circuits/pomtic_core.spice
.include fixture.spice

* supplies
vsupply vdd 0 {vdd}
venable enable 0 pwl(0 0 1u 0 1.01u {vdd})
renable enable en 10k

* converter replica for the charge current, its copy held near the running ich
xreplica_bias vdd 0 en replica_nbias replica_pbias pomtic_bias
xreplica_v2i vdd 0 en replica_nbias replica_pbias vref replica_res replica_res replica_ich replica_idis pomtic_v2i
vreplica_charge replica_ich 0 0.5
vreplica_discharge replica_idis 0 0.2
xreplica_r1 replica_res replica_r1 0 rppd w=0.5u l=246u
xreplica_r2 replica_r1 replica_r2 0 rppd w=0.5u l=246u
xreplica_r3 replica_r2 replica_r3 0 rppd w=0.5u l=246u
xreplica_r4 replica_r3 replica_r4 0 rppd w=0.5u l=246u
xreplica_r5 replica_r4 replica_r5 0 rppd w=0.5u l=246u
xreplica_r6 replica_r5 replica_r6 0 rppd w=0.5u l=246u
xreplica_r7 replica_r6 replica_r7 0 rppd w=0.5u l=246u
xreplica_r8 replica_r7 replica_r8 0 rppd w=0.5u l=246u
xreplica_r9 replica_r8 replica_r9 0 rppd w=0.5u l=246u
xreplica_r10 replica_r9 replica_r10 0 rppd w=0.5u l=246u
xreplica_r11 replica_r10 replica_r11 0 rppd w=0.5u l=246u
xreplica_r12 replica_r11 replica_r12 0 rppd w=0.5u l=246u
xreplica_r13 replica_r12 replica_r13 0 rppd w=0.5u l=246u
xreplica_r14 replica_r13 replica_r14 0 rppd w=0.5u l=246u
xreplica_r15 replica_r14 replica_r15 0 rppd w=0.5u l=246u
xreplica_r16 replica_r15 0 0 rppd w=0.5u l=246u

.tran 50n 300u
.control
save v(vdd) v(osc) v(xcore.cap) v(xcore.v1) v(xcore.v2) v(xcore.res) v(xcore.ich) i(vreplica_charge)
* halt at the second rising edge, then run on for eight and a half of that first period
stop when v(osc) > 0.6
run
delete all
stop when v(osc) < 0.6
resume
delete all
stop when v(osc) > 0.6
resume
meas tran first_s when v(osc)=0.6 rise=1
meas tran second_s when v(osc)=0.6 rise=2
let target = second_s + 8.5 * (second_s - first_s)
delete all
stop when time > $&target
resume
meas tran rise6_s when v(osc)=0.6 rise=6
meas tran rise10_s when v(osc)=0.6 rise=10
meas tran v1_v avg v(xcore.v1) from=$&rise6_s to=$&rise10_s
meas tran v2_v avg v(xcore.v2) from=$&rise6_s to=$&rise10_s
meas tran res_v avg v(xcore.res) from=$&rise6_s to=$&rise10_s
meas tran ich_v avg v(xcore.ich) from=$&rise6_s to=$&rise10_s
meas tran charge_a avg i(vreplica_charge) from=$&rise6_s to=$&rise10_s

* slope over the middle half of the rising ramp
let low = v2_v + 0.25*(v1_v - v2_v)
let high = v1_v - 0.25*(v1_v - v2_v)
meas tran ramp_low_s when v(xcore.cap)=$&low rise=8
meas tran ramp_high_s when v(xcore.cap)=$&high rise=8
let slope = (high - low)/(ramp_high_s - ramp_low_s)
let ceff_pf = charge_a/slope*1e12

* each comparator delay, from its threshold crossing to the osc edge
meas tran upper_cross_s when v(xcore.cap)=$&v1_v rise=8
meas tran upper_edge_s when v(osc)=0.6 rise=8
meas tran lower_cross_s when v(xcore.cap)=$&v2_v fall=8
meas tran lower_edge_s when v(osc)=0.6 fall=8
let period_us = (rise10_s - rise6_s)/4*1e6
let upper_ns = (upper_edge_s - upper_cross_s)*1e9
let lower_ns = (lower_edge_s - lower_cross_s)*1e9
let swing_mv = (v1_v - v2_v)*1e3
let charge_na = charge_a*1e9
let ramp_us = 2*(v1_v - v2_v)/slope*1e6
print period_us ramp_us upper_ns lower_ns ceff_pf charge_na swing_mv v1_v v2_v res_v ich_v
.endc
.end
