# Pomtic

Pomtic is an on-die temperature sensor IP for IHP SG13G2. A relaxation oscillator charges and discharges a
timing capacitor between two thresholds, V1 and V2, that are fixed fractions of the NMOS threshold voltage, so
its period falls as the threshold falls with temperature. A period counter in the 1 MHz reference-clock domain
reads it in a fast setting (64 periods) for die protection or a fine setting (2048 periods) for skin
temperature, and a two-point trim at 10 and 60 C maps the count to temperature. The analog part runs from 1.08
to 1.32 V over 0 to 70 C and takes a 0.5 V reference from the SoC.

```
           en                        vref
            |                          |
       +----v----+   pbias, nbias  +---v--------+   ich, idis   +-----------+        +-------------+
       |  bias   |---------------->| voltage to |-------------->|   latch   |--osc-->| pomtic_ctrl |--> count
       +----+----+                 |  current   |               | switches  |        +------+------+
            | pbias                +-----+------+               +--^-----^--+               |
       +----v------+                     | res               above |     | below            | core_en
       | threshold |--v1--> [ cap > v1 ] -------------------------+     |                  v
       | generator |--v2--> [ v2 > cap ] -------------------------------+                  en
       +-----------+              ^      R 2 MOhm to vss
                                  |
                   C 4 pF to vss -- cap, driven by the latch switches
```

## How it works

The period is

    T = 2 Ceff (V1 - V2) / I + 2 (tu + tl),   I = vref / (M R)

where Ceff is the capacitance of the timing node, M = 5 is the ratio of the current copies to the resistor
branch, and tu and tl are the delays of the upper and the lower comparator. The ramp runs on past each
threshold for one delay before it turns, so each half period holds both. The voltage-to-current converter
forces vref across a 2 MOhm rppd resistor, so I follows only the resistor's 170 ppm/K, while V1 - V2 falls with
the threshold. T falls by 0.32 %/K at the typical corner.

The threshold generator is the design's technique. Five ratioed transistors set V1 and V2 from width ratios
against the bias current. A PMOS source from pbias (P1) feeds the diode N1, whose gate-source voltage is V1. N2,
with its gate on V1 and its source on V2, sits on the diode N3, whose gate-source voltage is V2, and the diode
P2 loads the drain of N2. N1 and N3 run below their own thresholds on short channels, whose reverse
short-channel effect raises the threshold, so both outputs stay below VTN at every corner. N1 (eight segments),
N2 (two) and N3 (four) are each drawn as equal series segments of one channel length, which keeps the
short-channel threshold and the W/L of one device at a matching area that a single short device cannot reach.

V1 and V2 against the threshold of the device that sets each, measured by linear extrapolation at maximum gm with
50 mV of drain voltage on a copy of that device (bench vtgen, `signoff sim signoff/pomtic.toml vtgen`,
schematic):

| Corner | Temperature | V1 | V1/VTN of N1 | V2 | V2/VTN of N3 |
|---|---|---|---|---|---|
| tt, 1.2 V | 0 C | 0.286 V | 0.805 | 0.177 V | 0.510 |
| tt, 1.2 V | 27 C | 0.268 V | 0.798 | 0.168 V | 0.512 |
| tt, 1.2 V | 70 C | 0.237 V | 0.783 | 0.151 V | 0.514 |
| ss, 1.08 V | 0 C | 0.333 V | 0.819 | 0.208 V | 0.523 |
| ss, 1.08 V | 70 C | 0.283 V | 0.799 | 0.182 V | 0.526 |
| ff, 1.32 V | 0 C | 0.243 V | 0.800 | 0.150 V | 0.508 |
| ff, 1.32 V | 70 C | 0.196 V | 0.781 | 0.125 V | 0.515 |

The upper comparator compares cap against V1 and the lower one compares V2 against cap. Each is a PMOS-input
pair with an NMOS mirror load and an NMOS common-source stage. The latch steers the charge copy (ich) onto cap
until cap reaches V1, and the discharge copy (idis) until cap falls to V2. While en is low the latch holds cap
at vss, both copies flow into dump paths and osc is low, so the first rising edge of osc ends the first ramp
from 0 V to V1.

pomtic_ctrl raises core_en, waits 64 reference cycles when the core was off, synchronises osc through two
flip-flops and counts reference cycles from one synchronised rising edge to the 2^k-th edge after it. A
watchdog ends any conversion 2^17 - 1 cycles after its start with overflow set.

## Views

| View | File |
|---|---|
| Blocks, one subcircuit a file | circuits/pomtic_bias.spice, pomtic_vtgen.spice, pomtic_v2i.spice, pomtic_comp.spice, pomtic_latch.spice |
| Core with R and C as matched units | circuits/pomtic_core.spice |
| Conversion logic | rtl/pomtic_ctrl.sv |
| Benches | benches/*.sp, with the measurement scripts benches/*.py |
| Sign-off configuration | signoff/pomtic.toml, signoff/pomtic.limits.toml (locked copy), signoff/pending |
| Design review and notes | doc/design_review.rst, doc/design_notes.rst |
| Real-number model, layout, datasheet | not built yet (signoff/pending) |

The core's unit arrays (16 series units of R with two dummies, 16 units of C in a ring of 20 dummies) are
regular; every block file is written by hand.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | analog supply |
| vref | input | 0.5 V | reference from the SoC, drives only the OTA gate |
| en | input | CMOS | core enable, from pomtic_ctrl |
| osc | output | CMOS | rises when cap reaches V1, falls when it reaches V2 |

| Port of pomtic_ctrl | Direction | Width | Description |
|---|---|---|---|
| clk_ref | input | 1 | 1 MHz reference clock |
| rst_n | input | 1 | reset, asserted low asynchronously, released on clk_ref |
| run | input | 1 | conversions repeat while high; when low, a counting conversion completes, one that has not started counting is abandoned, and the core is turned off |
| fine | input | 1 | 0 for 2^K_FAST periods (K_FAST = 6), 1 for 2^K_FINE (K_FINE = 11), sampled at each conversion start |
| osc | input | 1 | core output, asynchronous |
| core_en | output | 1 | drives en |
| count | output | 17 | reference cycles over the last conversion, held until the next completes |
| valid | output | 1 | high for one clk_ref cycle when count is updated |
| overflow | output | 1 | the last conversion timed out |

## Results

Every figure below comes from `signoff run signoff/pomtic.toml` (the run that `make test` makes) on the
schematic netlists with estimated wire loads, at the corners tt (1.2 V, 27 C), ss (1.08 V, 0 C, resistors and
capacitors worst) and ff (1.32 V, 70 C, best). No layout is drawn yet, so no figure is extracted, and no figure
comes from the model. Errors are taken after the two-point trim; the spread is taken before it.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| error_trim, reading error after the trim, 0 to 70 C | at most 2 C | 0.083 C | 0.032 C | 0.640 C | met on the schematic |
| error_trim_skin, the same over 30 to 45 C (stretch) | at most 0.5 C | 0.069 C | 0.014 C | 0.583 C | missed at ff on the schematic |
| supply_shift, reading shift over 1.08 to 1.32 V at 27 C | at most 1.5 C | 0.060 C | 0.210 C | 0.091 C | met on the schematic |
| spread, sigma over mean of T at 27 C, 30 samples | at most 2 % | 1.59 % | | | met on the schematic |
| power, analog power while converting | at most 7 uW | 3.07 uW | | | met on the schematic |
| power_low, the same (stretch) | at most 3 uW | 3.07 uW | | | missed on the schematic |
| startup_supply, first valid edge after the supply ramp | at most 50 us | 39.0 us | 30.6 us | 35.9 us | met on the schematic |
| startup_enable, first valid edge after en | at most 50 us | 40.4 us | 31.5 us | 37.0 us | met on the schematic |
| bias_startup, self-biased blocks within 1 % | at most 20 us | 14.0 us | 14.7 us | 11.2 us | met on the schematic |
| loop_stability, phase margin of the loop | at least 60 degrees | 77.3 | 82.6 | 70.3 | met on the schematic |
| conversion_typical and conversion, count against 64 settled periods | at most 1 count | 0.16 | 0.24 | 0.60 | met on the schematic |
| fast and fine resolution and conversion time, model agreement | | | | | not built yet (model) |
| logic_bench, logic_reset | | | | | not built yet |
| flow_setup, flow_hold, flow_violations | | | | | not built yet (flow) |

A blank cell is a corner that the row does not take. In the sensor bench at tt a fast conversion lasts 1210 us
from the start of the conversion with the core off.

## Use

    make sim CORNER=tt TEMP=27    # whole sensor with pomtic_ctrl in ngspice: prints the period and the count
    make test                     # measurement tests, then signoff run on signoff/pomtic.toml, then signoff/pending

`make sweep CORNER=ff` reports the error after the two-point fit at 10 and 60 C over 0 to 70 C, and `make mc`
runs the period under fixed-seed mismatch at 27 C with 100 samples. `make layout`, `make pex`, `make model` and
`make logic` are not built yet and fail.

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, Python 3 with pytest, the IHP SG13G2 kit under
PDK_ROOT and the signoff command, which judges every row of the specification. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. While any row or part stands in signoff/pending the
verdict is SIGNOFF OPEN.
