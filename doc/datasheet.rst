Pomtic datasheet
================

Pomtic is an on-die temperature sensor for IHP SG13G2. A relaxation oscillator charges and discharges a timing
capacitor between two thresholds, V1 and V2, that are fixed fractions of the NMOS threshold voltage. The charge
current is the 0.5 V reference forced across an rppd resistor, so it hardly follows temperature, while V1 - V2
falls with the threshold, and the period falls with it. The conversion logic pomtic_ctrl counts 1 MHz
reference cycles over 64 periods (fast setting, for die protection) or 2048 periods (fine setting, for skin
temperature), and a two-point trim at 10 and 60 C maps the count to temperature.

::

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

The period is

::

    T = Ceff (V1 - V2) (1 / ich + 1 / idis) + 2 (tu + tl)

where Ceff is the capacitance of the timing node, ich and idis are the charge and discharge currents, and tu and tl
are the effective turn-around times at the upper and the lower threshold. Each runs from cap crossing its threshold
to the turn of the ramp, so it holds the comparator's delay and the rest of the loop, the latch and the switches
that steer the current. The ramp runs on past each threshold for that time before it turns, so each half period
holds both. The real-number model model/pomtic_core_model.sv computes exactly this equation, with V1 and V2
quadratic in temperature and the currents and turn-around times linear, and scales the period by
1 + s (vdd - vdd0), a supply term fitted at the corner's supply vdd0.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port of pomtic_core
     - Direction
     - Level
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - analog supply
   * - vref
     - input
     - 0.5 V
     - reference from the SoC, drives only the OTA gate
   * - en
     - input
     - CMOS
     - core enable, from pomtic_ctrl
   * - osc
     - output
     - CMOS
     - rises when cap reaches V1, falls when it reaches V2

.. list-table::
   :header-rows: 1

   * - Port of pomtic_ctrl
     - Direction
     - Width
     - Description
   * - clk_ref
     - input
     - 1
     - 1 MHz reference clock
   * - rst_n
     - input
     - 1
     - reset, asserted low asynchronously and released on clk_ref
   * - run
     - input
     - 1
     - conversions repeat while high. When it falls, a counting conversion completes, one that has not started
       counting is abandoned, and the core is turned off. Synchronous to clk_ref
   * - fine
     - input
     - 1
     - 0 for the fast setting, 1 for the fine setting, taken at the osc edge that starts each count.
       Synchronous to clk_ref
   * - osc
     - input
     - 1
     - core output, asynchronous, passes a two-flip-flop synchroniser
   * - core_en
     - output
     - 1
     - drives en
   * - count
     - output
     - 17
     - reference cycles over the last conversion, held until the next one completes
   * - valid
     - output
     - 1
     - high for one clk_ref cycle when count and reading are updated
   * - overflow
     - output
     - 1
     - the last conversion timed out, and count reads 131071
   * - write
     - input
     - 1
     - writes write_data to the register at address on the next rising edge of clk_ref
   * - address
     - input
     - 3
     - register address, for reads and writes. Synchronous to clk_ref
   * - write_data
     - input
     - 17
     - data to write, taken with write
   * - read_data
     - output
     - 17
     - the register at address, combinational from address
   * - alarm
     - output
     - 1
     - over-temperature alarm, the status register's alarm bit

A conversion raises core_en, waits 64 reference cycles when the core was off, and counts reference cycles from
one synchronised rising edge of osc to the 2^k-th edge after it. Both ends pass the same synchroniser, so the
count is 2^k T fref within one count. The watchdog's timer reaches 2^17 - 1 cycles after a conversion starts,
and the next clk_ref edge ends the conversion with overflow and valid, 131.072 ms after the start.

Registers
---------

pomtic_ctrl keeps the two trim counts and the alarm thresholds in registers on clk_ref, and turns each count
into a temperature. A write takes write_data into the register at address on the rising edge of clk_ref while
write is high, and read_data shows the register at address without waiting for a clock. Each writable register
reads back what was written, and address 7 reads zero and ignores writes. The store is volatile, because the
open kit has no fuse or one-time-programmable cell, so the SoC keeps the trim counts in its own non-volatile
memory and writes them after every reset.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Width
     - Reset
     - Access
   * - 0
     - count, reference cycles of the last conversion
     - 17
     - 0
     - read
   * - 1
     - reading, signed, 1/64 C
     - 16
     - 0
     - read
   * - 2
     - status
     - 4
     - 4, trim error set
     - read
   * - 3
     - trim_low, N10 in the fine setting
     - 17
     - 0
     - read, write
   * - 4
     - trim_high, N60 in the fine setting
     - 17
     - 0
     - read, write
   * - 5
     - alarm_high, signed, 1/64 C
     - 16
     - 4480, 70 C
     - read, write
   * - 6
     - alarm_low, signed, 1/64 C
     - 16
     - 4160, 65 C
     - read, write
   * - 7
     - unused
     -
     - 0
     - reads 0

.. list-table::
   :header-rows: 1

   * - Status bit
     - Name
     - Set while
   * - 0
     - reading valid
     - the reading came from a good trim and lies inside its 16 bits
   * - 1
     - overflow
     - the last conversion timed out
   * - 2
     - trim error
     - N10 - N60 lies outside 3,000 to 12,000, or the last reading saturated
   * - 3
     - alarm
     - the alarm output is high

Reading
-------

After each conversion a restoring divider computes

::

    reading = 10 + 50 (N - N10) / (N60 - N10)  C

with N the count in the fine setting and 32 times the count in the fast setting. The reading is a signed 16-bit
word in steps of 1/64 C, rounded to the nearest step, so 40 C reads 2560 (0x0A00) and -5 C reads 65216 (0xFEC0).
The division takes 23 clk_ref cycles from the end of the count, and valid then rises with count and reading
together. The next count starts on the first osc edge after valid, where fine and run are taken, so a change of
either written at valid acts on the very next conversion. No count starts while the divider runs, so a repeated
conversion takes one or two periods more than its counted 2^k T.

Counts fall as temperature rises, so a good trim has N60 below N10. From the extracted core's periods at 0 and
70 C in the model table, N10 - N60 is about 4,900 at ff, 6,300 at tt and 7,600 at ss, and the trim error flag is
set while it lies outside 3,000 to 12,000. The flag follows the held
registers at once, so it reads correctly as soon as both trims are written, and it catches unwritten (both zero
after reset), equal, swapped and near-equal counts. It is also set when a quotient falls outside the 16-bit word,
beyond about 512 C either way, which saturates the reading, and then stays set until a reading falls inside
again or a trim is written. While it is set, reading valid and the alarm stay low. A trim written during a
division restarts it, so a reading always uses the trims held at valid. An overflowed conversion sets the
overflow flag and leaves reading, reading valid and the alarm as they were.

Trim procedure
--------------

1. At production test, hold the die at 10 C, set fine and run, and keep a count as N10. Repeat at 60 C for N60.
   Each count carries the noise of one fine-setting reading (see Reading noise) into the trim.
2. Store N10 and N60 in the SoC's non-volatile memory.
3. After every reset, write N10 to trim_low and N60 to trim_high, and the alarm thresholds if other than their
   reset values. Status then reads trim error low.
4. Set run, and take reading at each valid.

Alarm
-----

The alarm rises when a valid reading reaches alarm_high and falls when a valid reading drops to alarm_low, and
holds between the two, so alarm_high - alarm_low is its hysteresis, 5 C at reset. A trim error holds it low.
For die protection the SoC keeps run high in the fast setting. A conversion then ends every 2^6 + 1 or 2
periods, within the fast setting's conversion time from the core off in the results, so a die that heats at 10
K/s moves at most 0.014 C between readings at tt and 0.018 C at ss, well inside one fast step. The hysteresis should
exceed several times the fast setting's reading noise, so that noise cannot toggle the alarm near a threshold.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Reference voltage
     - 0.5 V, through 10 kOhm in the benches
   * - Reference clock
     - 1 MHz
   * - Corners of sign-off
     - tt (1.2 V, 27 C), ss (1.08 V, 0 C, resistors and capacitors worst) and ff (1.32 V, 70 C, best)

Every error below is taken after the two-point trim at 10 and 60 C, and the spread is taken before it.

Reference voltage
-----------------

The charge current is vref forced across R, so a higher vref shortens the period and raises the reading. The
vref bench runs the extracted core at 27 C and the corner's supply with vref at 0.495, 0.5 and 0.505 V, fits a
straight line to the three periods, and divides its slope by the period's temperature slope between 10 and 60 C.
The figures come from ``signoff sim signoff/pomtic.toml vref`` at each corner on commit 1852639, which
``signoff run`` does not run, since the bench has no row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Reading shift per mV of vref at 27 C
     - 0.5554 C
     - 0.6304 C
     - 0.4961 C

The SoC's reference is given 0.25 C of the 2 C error after trim for its bow, 0.5 C of the specification's 1.5 C
supply shift, and half of the core's own reading noise at ss in each setting. Each limit is its share divided by
the sensitivity at ss, the highest of the three corners. A drift of vref that is linear in temperature enters
the counts at the two trim points and is removed by the trim, while a bow is not, so the bow is taken from the
straight line through vref at 10 and 60 C and is bounded by 0.25 C over 0.630 C per mV. The supply share
keeps the core's worst own shift (ss in the results) and the reference's together within 1 C, and 0.5 C over
0.630 C per mV bounds the movement of vref over the 240 mV of supply range. The reading holds the mean period
over a conversion, so vref noise counts as its rms averaged over that window, from the same lowest frequency as
the reading-noise estimate. Half of the core's noise adds at most 12 % to the total in quadrature, and the
two noise limits are half of the fast and fine figures at ss in the reading-noise table over 0.630 C per mV.

.. list-table::
   :header-rows: 1

   * - Requirement on vref
     - Limit
   * - Bow over 0 to 70 C from the straight line through its values at 10 and 60 C
     - 0.40 mV
   * - Movement over the 1.08 to 1.32 V supply
     - 0.79 mV, a rejection of 49.6 dB
   * - Noise averaged over a fast conversion of 64 periods (1.2 ms at tt), rms
     - 73 uV
   * - Noise averaged over a fine conversion of 2048 periods (38 ms at tt), rms
     - 46 uV

Results
-------

The figures come from ``signoff run signoff/pomtic.toml`` in the clean-clone run of .ci/run on commit 65e3561,
which ended SIGNOFF PASS. Every bench that includes the core simulates the netlist extracted from its layout
(capacitance only), and the standard cells of the benches are simulated from the kit's extracted layout. The loop
bench opens the loop inside the schematic converter and takes the wire loads of its amplifier and resistor nets
from the extracted core. The model rows come from the real-number model fitted at each corner by the model bench
and run with pomtic_ctrl in Icarus.

The sweep bench runs the core at 0, 10, 30, 35, 40, 45, 60 and 70 C at the corner's process and supply, and its
30 to 45 C row takes the four points in that range. The supply bench runs the core at 27 C at 1.08, 1.2 and
1.32 V and turns the change of the period into a reading shift through the period's slope between the trim points
at 1.2 V. A valid edge of osc is the first that begins a period within 0.2 % of the settled period.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 28

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - Reading error after trim, 0 to 70 C
     - 2 C
     - 0.055 C
     - 0.106 C
     - 0.156 C
     - sweep bench, extracted core
   * - Reading error after trim, 30 to 45 C (stretch)
     - 0.5 C
     - 0.023 C
     - 0.034 C
     - 0.156 C
     - sweep bench, extracted core
   * - Reading shift over 1.08 to 1.32 V at 27 C
     - 1.5 C
     - 0.103 C
     - 0.340 C
     - 0.106 C
     - supply bench, extracted core
   * - Period spread, sigma over mean at 27 C, 30 samples
     - 2 %
     - 1.27 %
     -
     -
     - period bench, extracted core
   * - Analog power while converting
     - 7 uW, stretch 3 uW
     - 2.82 uW
     -
     -
     - power bench, extracted core
   * - First valid edge after a 1 us supply ramp
     - 50 us
     - 20.2 us
     - 29.5 us
     - 23.9 us
     - startup bench, extracted core
   * - First valid edge after en
     - 50 us
     - 21.8 us
     - 31.2 us
     - 25.6 us
     - startup bench, extracted core
   * - Settling of bias, V1, V2 and I in R within 1 % of each final mean, plus half its ripple
     - 20 us
     - 8.5 us
     - 12.6 us
     - 9.6 us
     - bias_start bench, extracted core
   * - Phase margin of the converter loop
     - 60 degrees
     - 77.2
     - 85.2
     - 68.0
     - loop bench, schematic converter with the extracted wire loads
   * - Count against 64 settled periods, whole sensor with pomtic_ctrl
     - 1 count
     - 0.32
     - 0.07
     - 0.50
     - sensor bench, extracted core with the RTL in d_cosim
   * - Fast setting, temperature step of one count
     - 1 C
     - 0.259 C
     - 0.219 C
     - 0.320 C
     - model bench, model
   * - Fast setting, conversion time from the core off
     - 2 ms
     - 1.380 ms
     - 1.856 ms
     - 1.025 ms
     - model bench, model
   * - Fine setting, temperature step of one count
     - 0.05 C
     - 0.0081 C
     - 0.0069 C
     - 0.0100 C
     - model bench, model
   * - Fine setting, conversion time from the core off
     - 200 ms
     - 41.3 ms
     - 55.8 ms
     - 29.6 ms
     - model bench, model
   * - Model period against the extracted core at 0 and 70 C
     - 1.5 %
     - 0.12 %
     - 0.23 %
     - 0.54 %
     - model bench, model and extracted core
   * - Logic bench failures
     - 0
     - 0
     -
     -
     - logic bench, RTL with the model
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     - reset bench, RTL
   * - Routed pomtic_ctrl, worst setup and hold slack with a 5 % derate
     - 0 ns
     - 598.0 ns and 0.083 ns
     -
     -
     - flow bench, OpenROAD at its slow and fast corners
   * - Routed pomtic_ctrl, routing DRC, antenna and unrouted nets
     - 0
     - 0
     -
     -
     - flow bench, OpenROAD

A blank cell is a corner that the row does not take. A count is a whole number, so the count error reads anywhere
between 0 and 1 count on a correct design. At every corner the sensor bench also writes two patterns into the
registers and reads all eight addresses back, and its reading lies within half a 1/64 C step of the formula on its
own count, with the alarm following the reading. A 200-sample run of ``make mc`` on the extracted core of commit
1852639, whose circuits and layout are those of 65e3561, reads a spread of 1.48 %. The settled period of the
extracted core lies between 11.0 and 27.3 us over the corners and 0 to 70 C, and T falls by 0.33 %/K at tt. The
core's own configuration, signoff/pomtic_core.toml, holds that period between 4.9 and 29.7 us in its row
period_fast_window. After a supply ramp res overshoots its settled value by 4.1, 0.6 and 8.8 % at tt, ss and ff
(bias_start bench, same run).

Model
-----

The model bench fits the model at each corner's process and supply. V1 and V2 come from the threshold
generator on its bias, one transient at each of 0, 27 and 70 C. ich and idis come from the converter with R as
its drawn units, each copy held at V1 and then at V2. One run of the extracted core at 27 C gives Ceff, as the
fitted ich over the slope of the rising ramp of cap, and the times from cap crossing the core's own V1 or V2 to
the osc edge. The ramp turns some 100 ns after each osc edge while the switches steer, so both times are grown in
their own ratio until the equation gives that run's period. The fitted tu and tl are therefore effective
turn-around times of the whole loop, not comparator delays. The comparators with the latch, run at the core's
thresholds and ramp rates, give only their temperature slopes. The supply term s is the relative slope of the
core's period at 27 C over 1.08, the corner's supply and 1.32 V. No run of the core at 0 or 70 C enters the fit.

.. list-table::
   :header-rows: 1

   * - Fitted at 27 C
     - tt
     - ss
     - ff
   * - V1, V2
     - 0.2677, 0.1676 V
     - 0.3143, 0.1982 V
     - 0.2249, 0.1404 V
   * - ich, idis
     - 49.95, 49.92 nA
     - 45.45, 45.74 nA
     - 55.48, 54.97 nA
   * - Ceff
     - 4.22 pF
     - 4.60 pF
     - 3.86 pF
   * - tu, tl, effective turn-around times
     - 428, 353 ns
     - 488, 424 ns
     - 357, 282 ns
   * - Supply term s
     - -0.144 %/V
     - -0.416 %/V
     - +0.162 %/V
   * - Period of the extracted core at 0 and 70 C
     - 20.148, 15.861 us
     - 27.267, 22.069 us
     - 14.396, 11.040 us
   * - Period of the model at 0 and 70 C
     - 20.132, 15.843 us
     - 27.205, 22.047 us
     - 14.426, 10.981 us

The model's counts in Icarus lie within 0.78 count of 2^k T fref at 0, 35 and 70 C in both settings.
``make model CORNER=tt`` prints these parameters beside the figures.

At tt the comparators with the latch take 292 and 215 ns from their threshold to the osc edge, and in the
extracted core cap's crossing of V1 and V2 reaches the osc edge after 394 and 325 ns (``make model CORNER=tt``
on commit 3727477, model bench, extracted core). The rest of tu and tl is the turn of the ramp while the switches
steer, with the small difference between the core's ramps and the fitted currents. The same model with the
crossing times in place of tu and tl, printed as unscaled_agreement_pct beside agreement_pct, agrees with the
extracted core at 0 and 70 C within 0.90 % at tt.

Reading noise
-------------

The reading noise is an estimate, because ngspice has no periodic noise analysis and its devices make no noise
in a transient. The noise bench runs ngspice's small-signal noise analysis (.noise) on the schematic threshold
generator, comparators and voltage-to-current converter at their operating points in the core. Each device's
white and flicker density, referred to the shift of its threshold crossing or to the relative change of its ramp
current, is weighted by the window of a conversion of N = 2^k periods T, sin^2(pi f N T) / sin^2(pi f T), which
is N^2 sinc^2(f N T) below the oscillation frequency, from 0.1 Hz upwards, for readings ten seconds apart. The
parts are summed in power and turned into C with the period, ramp slopes and temperature coefficient of the
extracted core at the same corner and temperature. The bias block's noise reaches both the crossings and the
current and is taken as independent in each, and the latch's noise is not included. The figures come from
``signoff sim signoff/pomtic.toml noise`` at each corner on commit 980de47, whose noise bench and circuits are
those of 65e3561, and the steps from the results.

.. list-table::
   :header-rows: 1

   * - Effective resolution, rms
     - tt
     - ss
     - ff
   * - Fast setting, reading noise
     - 0.093 C
     - 0.092 C
     - 0.102 C
   * - Fast setting, step of one count
     - 0.259 C
     - 0.219 C
     - 0.320 C
   * - Fine setting, reading noise
     - 0.059 C
     - 0.058 C
     - 0.065 C
   * - Fine setting, step of one count
     - 0.0081 C
     - 0.0069 C
     - 0.0100 C
   * - Fine setting, flicker part of the noise
     - 0.058 C
     - 0.057 C
     - 0.064 C

In the fast setting the noise lies inside one step. In the fine setting it is about seven steps, almost all
flicker, so the fine setting resolves about 0.06 C, not its step. The white part falls as the square root of the
periods counted, and the flicker part hardly at all. Each source at tt is below, as the rms shift of a threshold
crossing over the conversion, where 1 uV moves the reading by 0.0028 C, or as the rms relative change of the
period, where 1 ppm moves it by 0.0003 C.

.. list-table::
   :header-rows: 1

   * - Source at tt
     - Fast, flicker
     - Fast, white
     - Fine, flicker
     - Fine, white
   * - Upper comparator
     - 15.9 uV
     - 12.9 uV
     - 12.0 uV
     - 2.27 uV
   * - Lower comparator
     - 15.9 uV
     - 9.51 uV
     - 12.0 uV
     - 1.68 uV
   * - Threshold generator
     - 7.24 uV
     - 5.59 uV
     - 5.42 uV
     - 0.99 uV
   * - Bias, at the crossings
     - 6.25 uV
     - 6.74 uV
     - 4.70 uV
     - 1.19 uV
   * - Current copies
     - 99.9 ppm
     - 49.9 ppm
     - 75.6 ppm
     - 8.80 ppm
   * - Converter amplifier
     - 61.8 ppm
     - 20.6 ppm
     - 46.8 ppm
     - 3.62 ppm
   * - Resistor R
     - 0.99 ppm
     - 8.44 ppm
     - 0.74 ppm
     - 1.49 ppm

Each comparator is the largest single source, about 0.05 C in the fast setting, followed by the current
copies. Noise below 0.1 Hz moves readings ten seconds apart alike and is not part of this estimate.

Logic
-----

pomtic_ctrl was placed and routed with OpenROAD-flow-scripts on the ihp-sg13g2 platform with sg13g2_stdcell by
the flow bench, which sizes the core from a utilisation of 50 %. One adder serves the timer, the numerator, the
division and the rounding. The slow corner is the library's 1.08 V and 125 C, the fast corner its 1.32 V and
-40 C. The figures come from the flow bench in the clean-clone run of the results.

.. list-table::
   :header-rows: 1

   * - Routed pomtic_ctrl
     - Figure
   * - Standard cells
     - 1,763
   * - Flip-flops
     - 171
   * - Cell area
     - 22,457 um2
   * - Core area
     - 42,032 um2, 53 % used
   * - Die area
     - 59,746 um2

Curves
------

The curves are drawn by doc/plot.py from the run folders of a clean-clone run and of the 200-sample run of
``make mc``, both on commit 1852639, whose figures are the same as those of 65e3561.

.. figure:: period.png

   Settled period of the extracted core against temperature at tt, ss and ff (sweep bench).

.. figure:: error.png

   Reading error after the two-point trim at 10 and 60 C against temperature (sweep bench, extracted core).

.. figure:: histogram.png

   Period at tt and 27 C under mismatch, 200 samples of ``make mc`` on the extracted core.

.. figure:: startup.png

   osc after en rises at tt, ss and ff (startup bench, extracted core).

Layout
------

.. figure:: pomtic_core_layout.png

   The drawn core, from layout/pomtic_core.py.

The drawn core occupies 54,788 um2 (signoff's pomtic_core.area_um2). The area is reported and not bound. The
core passes the kit's KLayout DRC with zero errors and matches its schematic in LVS in
``signoff run signoff/pomtic_core.toml``. layout/rules.py measures two of the kit's rules on the drawn core, the
distance from N+ diffusion outside an n-well to the nearest substrate tie (LU.b, at most 20 um) and the space
beside wide metal. It exits 1 on a violation and 2 when the layout cannot be read.
