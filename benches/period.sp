pomtic oscillator period

.include ../circuits/pomtic_core.spice
.include fixture.spice

* supplies
vsupply vdd 0 {vdd}
venable enable 0 pwl(0 0 1u 0 1.01u {vdd})
renable enable en 10k

.tran 100n 300u
.meas tran rise6 when v(osc)={vdd/2} rise=6
.meas tran rise10 when v(osc)={vdd/2} rise=10
.meas tran period_us param='(rise10 - rise6) / 4 * 1e6'
.end
