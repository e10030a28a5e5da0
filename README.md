# Pomtic

Pomtic is an on-die temperature sensor IP for IHP SG13G2. A relaxation oscillator charges and discharges a
timing capacitor between two thresholds, V1 and V2, that are fixed fractions of the NMOS threshold voltage, so
its period falls as the threshold falls with temperature. A period counter in the 1 MHz reference-clock domain
reads it in a fast setting (64 periods) for die protection or a fine setting (2048 periods) for skin
temperature. The two trim counts, taken at 10 and 60 C by production test, are written into pomtic_ctrl's
registers after every reset, and it turns each count into a reading in 1/64 C and raises an over-temperature
alarm with hysteresis. The analog part runs from 1.08 to 1.32 V over 0 to 70 C and takes a 0.5 V reference from
the SoC.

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
                 C 3.8 pF to vss -- cap, driven by the latch switches
```

## Results

The rows below bind the design, each with its worst corner above half of its limit. The datasheet gives every row
of the specification in its section Results, with the model's parameters, the reading noise and the curves.
The figures come from `signoff run signoff/pomtic.toml` in the clean-clone run of .ci/run on commit 65e3561 at tt
(1.2 V, 27 C), ss (1.08 V, 0 C, resistors and capacitors worst) and ff (1.32 V, 70 C, best). The transistor rows
run on the extracted core, loop_stability on the schematic converter with the extracted wire loads, and
fast_conversion on the real-number model fitted to the extracted core.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| power_low, analog power while converting (stretch) | at most 3 uW | 2.82 uW | | |
| fast_conversion, conversion time from the core off, fast setting | at most 2 ms | 1.380 ms | 1.856 ms | 1.025 ms |
| loop_stability, phase margin of the converter loop | at least 60 degrees | 77.2 | 85.2 | 68.0 |
| spread, sigma over mean of the period at 27 C, 30 samples | at most 2 % | 1.27 % | | |
| bias_startup, self-biased blocks within 1 % after the supply ramp | at most 20 us | 8.5 us | 12.6 us | 9.6 us |
| startup_enable, first valid edge after en | at most 50 us | 21.8 us | 31.2 us | 25.6 us |
| startup_supply, first valid edge after the supply ramp | at most 50 us | 20.2 us | 29.5 us | 23.9 us |
| conversion, count against 64 settled periods | at most 1 count | 0.32 | 0.07 | 0.50 |

A blank cell is a corner that the row does not take. The design review keeps the crossing runs and the project's
design targets, where the supply shift misses the target of 0.15 C at ss.

## Use

`make check` comes first. It looks for each command that .ci/run uses, the IHP SG13G2 kit under PDK_ROOT and the
klayout module in $PYTHON_EXE, and names whatever is missing. The project needs ngspice with XSPICE and d_cosim,
Icarus Verilog, KLayout with IHP's PCells, OpenROAD-flow-scripts with Yosys and OpenROAD under FLOW_HOME, Python 3
with pytest, NumPy and the klayout module (and matplotlib for the curves) and the signoff command, which judges
every row of the specification.

CORNER is tt (the default), ss or ff, the corners locked in signoff/pomtic.limits.toml, or one of the crossing
corners of benches/crossings.toml (sf, fs, tt_worst_passives, tt_best_passives, ss_best_passives and
ff_worst_passives). TEMP, for `make sim` and `make pex`, is a temperature from 0 to 70 C and defaults to the
corner's own. `make sweep` and `make model` run their own temperatures and refuse a TEMP, and `make mc` and
`make logic` refuse both. Make stops on any other value with a message that names the variable and its valid
values, before it touches a folder. Each run writes to a folder of its own corner, and of its temperature for sim and pex,
so a run at another corner keeps the last one.

| Command | Runs | Folder | Time | A line of its output |
|---|---|---|---|---|
| `make check` | the tool loop of .ci/run, the kit and the klayout module | none | under 1 s | `check: every tool, the kit and the klayout module are present` |
| `make` | the d_cosim library of pomtic_ctrl and the core's GDS | build/cosim, build/gds | 2 s | its iverilog and klayout commands |
| `make sim` | sensor bench, the extracted core with pomtic_ctrl in d_cosim | build/sim/CORNER_TEMP | 5.9 min | `row conversion, met: 0.3194082 LSB (at most 1) at tt temp=27.0` |
| `make pex` | extraction of the core, then the sensor bench as `make sim` | build/pex/CORNER_TEMP | 2 s and `make sim` | `wrote build/extracted/pomtic_core.spice` |
| `make sweep` | sweep bench, the extracted core at eight temperatures | build/sweep/CORNER | 3.8 min | `row error_trim, met: 0.0547 C (at most 2) at tt` |
| `make model` | model bench, the fit and the model's figures with pomtic_ctrl | build/model/CORNER | 3.1 min | `agreement_pct = 0.1158` |
| `make logic` | logic bench, reset test and the OpenROAD flow of pomtic_ctrl | build/logic | 3.9 min | `row flow_setup, met: 597.988 ns (at least 0) at tt` |
| `make layout` | DRC and LVS of the core, then layout/rules.py | build/signoff/pomtic_core | 7 s | `lu_b worst_um = 13.965 limit_um = 20 violations = 0` |
| `make picture` | redraws doc/pomtic_core_layout.png | none | 3 s | its klayout command |
| `make mc` | period bench at tt with 200 mismatch samples, JOBS=2 by default | build/mc/tt | about 45 min | `row spread, met: 0.008693267 (at most 0.02) at tt, sigma/mean of 4 samples` |
| `make crossings` | eight benches at each of the ten crossings of the design review, JOBS=2 by default | build/crossings | about 45 min | `supply ss vdd=1.32: period_108_us=25.255, period_120_us=25.238, period_132_us=25.23, shift_c=0.3401` |
| `make test` | the measurement tests, then `signoff run` on each configuration in signoff/ | build/signoff, build/logs | 23.3 min on 8 cores | its last line, the verdict |

The times and lines come from runs at tt on commit 3727477 on this machine, one run at a time, except for three
rows. The time of `make mc` is 200 samples at 27 s each on two cores, from a run of its command with 4 samples
and -j 1, which printed the line above. `make crossings` was run at one crossing, ss at 1.32 V, with
`CROSSINGS=ss:vdd=1.32 JOBS=1`, which took 8.8 minutes and printed the line above, and ten crossings on two cores
take about half of ten such runs. The `make sim` and `make logic` rows come from runs on commit 65e3561, after
the register port was added. `make test` was not run here, and its time is that of the clean-clone run of .ci/run
on commit 65e3561, whose longest parts were the benches of the rows (14.6 minutes) and the fault check
(8.4 minutes).

`make test` is what .ci/run calls. It runs the measurement tests with `python3 -m pytest -q tests`, measures the
layout's rules, then runs `signoff run` on each configuration in signoff/ and prints signoff/pending. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. While any row or part stands in
signoff/pending the verdict is SIGNOFF OPEN.

`signoff sim signoff/pomtic.toml noise --corner tt` gives the reading-noise estimate of the datasheet, `vref` the
reading's sensitivity to the reference and `supply` the reading shift over the supply range. Give each such run
a folder of its own with `--out`, because signoff sim empties its folder before it reads its arguments.
`python3 doc/plot.py --run build/signoff/pomtic --mismatch build/mc/tt` redraws the datasheet's curves from a
whole run and a run of `make mc`.

## How it works

The period is

    T = 2 Ceff (V1 - V2) / I + 2 (tu + tl),   I = vref / (M R)

where Ceff is the capacitance of the timing node, M = 5 is the ratio of the current copies to the resistor
branch, and tu and tl are the effective turn-around times at the upper and the lower threshold. Each holds the
comparator's delay and the rest of the loop, the latch and the switches that steer the current, and the ramp runs
on past each threshold for that time before it turns, so each half period holds both. The voltage-to-current
converter forces vref across a 2 MOhm rppd resistor, so I follows only the resistor's 170 ppm/K, while V1 - V2
falls with the threshold. T falls by 0.33 %/K at the typical corner (sweep bench, extracted core).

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
watchdog timer reaches 2^17 - 1 cycles after a conversion starts, and the next clk_ref edge ends the conversion
with overflow set and valid pulsed. After each count a restoring divider computes the reading 10 + 50 (N - N10) / (N60 - N10) C,
with N the count scaled to the fine setting, and valid rises with it. The next count starts on the first osc edge
after valid, where fine and run are taken.

## Views

| View | File |
|---|---|
| Blocks, one subcircuit a file | circuits/pomtic_bias.spice, pomtic_vtgen.spice, pomtic_v2i.spice, pomtic_comp.spice, pomtic_latch.spice |
| Core with R and C as matched units | circuits/pomtic_core.spice |
| Layout of the core | layout/pomtic_core.py, which writes build/gds/pomtic_core.gds; picture in doc/pomtic_core_layout.png |
| Rule measurement on the layout | layout/rules.py (LU.b and the wide-metal spacing rules) |
| Conversion logic | rtl/pomtic_ctrl.sv |
| Benches | benches/*.sp, with the measurement scripts benches/*.py, and benches/crossings.toml for the crossing runs |
| Sign-off configurations | signoff/pomtic.toml (the sensor), signoff/pomtic_core.toml (the drawn core), signoff/pomtic.limits.toml (locked copy) and signoff/pending |
| Design review and notes | doc/design_review.rst, doc/design_notes.rst |
| Real-number model and its fit | model/pomtic_core_model.sv, model/fit.py, with the model bench benches/model.py |
| Logic bench, reset test, flow | benches/logic_bench.sv, benches/reset_bench.sv, flow/pomtic_ctrl/ with benches/logic.py, reset.py and flow.py |
| Datasheet | doc/datasheet.rst, with its curves drawn by doc/plot.py |

The core's unit arrays (16 series units of R with two dummies, 16 units of C in a ring of 20 dummies) are
regular; every block file is written by hand.

## Layout

The core is drawn from IHP's KLayout PCells (library SG13_dev) by one script with a fixed placement and explicit
wires. Each block is a function of the script and a cell of the layout. The resistor row lies along the bottom,
with the 16 units of R, the six units of the bias resistor between its two halves and a dummy at each end.
The converter lies above it, and the latch, the two comparators, the threshold generator, the bias source, the
decoupling capacitors and the timing capacitor lie above the converter. Inside the blocks, wiring uses Metal1
and Metal2 apart from the capacitor plates. Between blocks, horizontal runs use Metal3 and vertical runs
Metal4, and the timing node leaves its array on TopMetal2. The timing node passes over the latch and between
the comparators with a vss line on each side, and V1 and V2 cross the top channel between two vss lines. In the
latch, ich (the node between the charge copy and its switches) has a track of its own beside the static enable_b,
because an edge of a switch gate coupled into ich reaches cap as a charge proportional to vdd.

| Group | Matching as drawn |
|---|---|
| Timing capacitor | 16 units of 12.6 um in a 4 by 4 array inside a ring of 20 dummies, on one bottom plate |
| R | 16 equal straight units in one row with the bias units and a dummy at each end |
| Converter copies | pass, replica, charge and feed units side by side at one pitch with a dummy at each end, the charge copy at the centroid of the pass units |
| Discharge diode and copy | side by side on one gate line |
| Comparators | input pair split in four and placed ABBAABBA, mirror load split in two and placed ABBA, with dummies at the row ends |
| Threshold generator | N1, N3 and N2 in one row, P1 beside P2 |
| Bias | xm3 and xm4 common-centroid, the xm1 and xm2 units interleaved |

The ports vdd, vss, en, vref and osc and the nets cap, v1, v2, res, nbias and pbias are labelled on Metal3 in
the top cell. The drawn core occupies 54,788 um2 (signoff's pomtic_core.area_um2, reported and not bound).
`signoff run signoff/pomtic_core.toml` holds it to zero DRC errors in the kit's KLayout deck, an LVS match and a
simulation of its extracted netlist, and layout/rules.py measures LU.b and the wide-metal spacing rules, which
the project checks in a script of its own.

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
| fine | input | 1 | 0 for 2^K_FAST periods (K_FAST = 6), 1 for 2^K_FINE (K_FINE = 11), taken at the osc edge that starts each count |
| osc | input | 1 | core output, asynchronous |
| core_en | output | 1 | drives en |
| count | output | 17 | reference cycles over the last conversion, held until the next completes |
| valid | output | 1 | high for one clk_ref cycle when count and reading are updated |
| overflow | output | 1 | the last conversion timed out |
| write | input | 1 | writes write_data to the register at address on the next rising edge of clk_ref |
| address | input | 3 | register address, for reads and writes |
| write_data | input | 17 | data to write |
| read_data | output | 17 | the register at address, without a clock |
| alarm | output | 1 | over-temperature alarm |

The datasheet gives the register map, the reading's format, the trim procedure and the alarm's behaviour.
