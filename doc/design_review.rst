Design review
=============

The plan was reviewed before the first circuit was drawn, by working concrete cases through it at the worst
corner. This table keeps each fault that held for the plan, the fix taken, and the test or run that covers it.
R1 came from a second reading of the plan and the specification, DR9 to DR13 from a review of the plan's model,
verification and layout sections, R2 to R7 from a review of the signed-off design, DR14 to DR18 from a review of
the plan for the trim store, and R8 to R12 from a review of the landed design and a run of every README command.
Status names what has been run so far.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run, and status
   * - DR1
     - high
     - A strong-inversion NMOS discharge copy is in triode near V2, and loses up to 30 % of its current at ff
       and 70 C, which costs about 1 C of trim error and a third of the temperature coefficient.
     - The discharge diode and copy run in weak inversion at w=3.5u l=70u, and V2 stays above 0.12 V when fast
       and hot.
     - The v2i bench sweeps idis against its drain voltage at ff and 70 C (see the results below), and the
       sweep bench runs at ff. Run.
   * - DR2
     - high
     - Shunt compensation of the OTA against the resistor line slews through the pass device's whole gate
       swing on a small current, so the first edge at ss comes after 50 us.
     - Miller compensation with a nulling resistor (now 1.7 MOhm) from the pass gate to the resistor node, and a
       replica that presets the pass gate while en rises. R3 records where the preset fell short.
     - Loop bench at ss with R as its 16 units, startup.enable_us at ss, and bias_start with I in R. Run.
   * - DR3
     - high
     - The supply budget counted one comparator delay and no OTA gain, so two delays and a weak OTA could use
       the whole 1.5 C of supply shift.
     - The budget is held in ns at the shortest period, with 12 ns for both comparator delays together, and
       the loop gain at ss is reported beside the phase margin.
     - Comparator ramp bench at 1.08 and 1.32 V at ff and 27 C, the loop bench's dc_gain_db, and the supply
       bench at ff. Run on the schematic first, and on the extracted core under R2.
   * - DR4
     - high
     - A model that takes C from the netlist misses the comparator gates, switches and wiring on the timing
       node and reads the period 3 to 7 % short.
     - Ceff is to be fitted at each corner from the slope of the timing-node ramp with the whole core attached.
     - model.agreement_pct at every corner. Run: 0.19, 0.22 and 0.63 % at tt, ss and ff against 1.5 %. The
       fault discharge_copy_doubled (the converter's discharge copy twice as wide as its diode) moves it past
       the limit.
   * - DR5
     - medium
     - The fast-setting window ignored the 64-cycle wait, the wait for the first edge, the synchroniser and the
       parasitics in T.
     - T is held between the window's bounds with td and the gate load included, and conversion time is taken
       from run rising with the core off.
     - model.fast_ms at ss and model.fast_lsb_c at ff. Run: 1.846 ms at ss and 0.319 C at ff.
   * - DR6
     - medium
     - An oscillator that never toggles leaves the logic counting forever, with no valid pulse and no way for
       run to turn the core off.
     - pomtic_ctrl ends any conversion 2^17 - 1 cycles after its start with overflow and valid, and run low
       abandons a conversion that has not started counting.
     - Logic bench cases with osc held low, held high and stopped mid-conversion in both settings, with run
       lowered during each. The bench checks that valid comes exactly 2^17 cycles after the start, one edge
       after the timer reaches 2^17 - 1. Run, with no failure.
   * - DR7
     - medium
     - A valid edge within 1 % allows 5.5 C, a count checked against its own run's edges checks only the
       counter, and a bias start-up check of the bias block alone misses the rest of the loop.
     - A valid edge begins a period within 0.2 % of the settled one, the sensor bench compares the count with
       the period measured after the conversion, and bias_start covers the bias, V1, V2 and I in R together.
     - startup, sensor and bias_start benches. Run.
   * - DR8
     - low
     - No corner holds ff at 70 C with 1.08 V, where V2 and the supply are both at their least.
     - The block benches were run at that crossing before the corners were closed.
     - Crossing runs below. Run.
   * - R1
     - high
     - No configuration requires the drawn core to pass DRC and LVS, so a spacing error or a miswired dummy
       resistor unit (a few percent on R, absorbed by the trim) could land unnoticed, and sweep and model
       could be fed a schematic netlist.
     - A second configuration of kind analog for pomtic_core, run on every landing, with one row on that block,
       and the sweep and model benches reading the netlist extracted from that same layout.
     - signoff/pomtic_core.toml holds drc, lvs, pex and the row period_fast_window, and its fault (the end
       dummy of the resistor row wired into R) fails lvs. Every bench of signoff/pomtic.toml that includes the
       core simulates the netlist extracted from build/gds/pomtic_core.gds, the model bench too. Run.
   * - DR9
     - high
     - The model's delays, fitted on the comparator bench, differ from the core's, and one current for both
       ramps misses the discharge copy's loss near V2.
     - Ceff, tu and tl come from one run of the extracted core at 27 C at each corner, ich and idis are fitted
       apart, and 0 and 70 C stay out of the fit.
     - model.agreement_pct at every corner, at 0 and 70 C. Run (see DR4). Delays taken to the osc edge left the
       model 1.2 % short at 27 C, so the bench grows both in their ratio to the core's period at 27 C, as the
       design notes record.
   * - DR10
     - high
     - A device probe finds nothing in the extracted netlist, and only labelled nets can be probed under a
       layout fault.
     - cap, v1, v2, res, nbias and pbias are labelled in the top cell, and Ceff comes from the converter's
       charge current over the slope of v(xcore.cap).
     - The labels are drawn and LVS matches with them. The model bench takes Ceff as the converter's fitted
       charge current over the slope of v(xcore.cap) on the extracted core, and V1 and V2 from one transient a
       temperature with a check of the generator's supply current. Run. The model bench was not run under the
       layout fault.
   * - DR11
     - high
     - LVS refuses ideal elements, and wire loads inside pomtic_v2i would leave the loop bench on bare nets once
       removed.
     - Circuit files hold devices only, and wire loads live in the decks. The loop bench reads the capacitance
       of gate, output, tail, diode and res from the extracted netlist.
     - lvs in signoff/pomtic_core.toml and loop_stability at every corner (benches/loop.py). Run.
   * - DR12
     - medium
     - A count's floor or ceiling reads a resolution near the limit on a design with a finer LSB, and the
       model's first edge moves the measured conversion time.
     - Resolution from the model's T at 0.1 C steps, and conversion time as the larger of the Icarus run and
       64 cycles + (2^k + 1) T_max + 3 cycles.
     - model.fast_lsb_c, fast_ms, fine_lsb_c and fine_ms at every corner. Run, all met. The Icarus counts lie
       within 0.78 count of 2^k T fref.
   * - DR13
     - medium
     - A clean-clone CI took 15 minutes on 8 cores with the sensor bench at ff on the critical path, and the
       extracted core, the analog configuration and more benches add roughly as much again.
     - Every core transient saves only the nodes it measures and stops once its measure is taken, and the two
       configurations run side by side.
     - Timed .ci/run on a clean clone, named in the README. Run.
   * - R2
     - high
     - The drawn core multiplied the supply shift by 5.5 at ff (0.483 C on the extracted core against 0.087 C on
       the schematic), while DR3 was closed on the schematic alone. Rail-to-rail nets coupled into ich, the node
       between the charge copy and its switches, and each comparator's output into its own tail.
     - ich runs on a track of its own in the latch under the static enable_b, and the comparator's output bus
       runs 1.2 um above its tail bus. The coupling table and the share of each term of the period are in the
       design notes, with the compensations of the comparator delay that were tried and not kept.
     - Supply bench on the extracted core at every corner and at the crossings (table below). Run. The
       project's target of 0.15 C is met at tt and ff and missed at ss (see Design targets).
   * - R3
     - high
     - The converter's preset window closed inside the bias start-up kick (0.3 to 0.6 us after en, not the
       2 us of its comment), because the timer runs from pbias, which the kick holds low. The replica then
       preset the pass gate from a kicked nbias, the amplifier's tail ran at several times its current, and res
       overshot its settled value by 14.8 % at tt and 19.4 % at ff after a supply ramp (extracted core). Start-up
       passed on the amplifier's own recovery.
     - The amplifier's tail sits on a PMOS in triode, which cuts its current during the kick by about a third,
       the timer is twice as long, so the window closes 1.0 to 3.8 us after en, and the replica sink is narrower,
       so it presets the gate less deep. The nulling resistor is 1.7 MOhm. A preset from a settled nbias, as the
       plan describes, needs a bias start-up that does not overshoot, which was not built.
     - bias_start prints res_overshoot_pct at every corner (4.07, 0.46 and 8.79 % at tt, ss and ff on the
       extracted core), with startup and loop. Run.
   * - R4
     - medium
     - bias_start judged each node against its own range over the last two periods widened by 1 %, which is
       looser than the row's 1 %. At ss on the schematic it read 14.7 us where a plain 1 % band around V2's
       final mean gives 17.5 us against the 20 us limit.
     - Each node is judged against its own time-weighted final mean with a band of 1 % plus half of its
       measured ripple, after at least three whole periods, and the bench prints each node's ripple and
       settling time.
     - bias_start at every corner on the extracted core, and tests/test_bias_start.py with a known start-up,
       a short run, a missing and a garbled node. Run.
   * - R5
     - medium
     - The reading follows vref at about 0.56 C per mV at tt, so a bow or a supply dependence of the SoC's
       reference survives the trim, and no document stated what the reference must hold.
     - The vref bench prints the reading shift per mV at every corner, and the datasheet states the
       reference's bow, supply rejection and noise for a stated share of the error budget.
     - vref bench at tt, ss and ff on the extracted core, a printed figure with no row. Run.
   * - R6
     - low
     - This document quoted figures that no run of the kept design makes (an error after trim of 0.64 C at ff,
       start-up of 46.0 and 47.5 us with worst passives).
     - The figures were rerun on the kept design or struck, and each older figure names its design.
     - The block runs and crossing runs below. Run.
   * - R7
     - low
     - pomtic_bias and the layout script used short names (xmu, xmd, xmk, d, c, t, xl, xd, py, ch).
     - Whole words. The renames leave the drawn core unchanged.
     - An XOR of the GDS before and after each rename is empty, and LVS matches. Run.
   * - DR14
     - high
     - With valid delayed by the divider, the next count started one period after the last one ended, before valid
       at every corner, so fine raised at valid was ignored for a whole conversion, and run lowered at valid let a
       fine conversion of 38 ms run on.
     - No count starts while the divider runs. valid rises with the reading, and the next count starts on the first
       osc edge after it, where fine and run are taken.
     - Logic bench cases fine_raised_at_valid, fine_lowered_at_valid, run_lowered_at_valid_fast and
       run_lowered_at_valid_fine, each checking the next conversion's count and core_en. Run in the clean-clone run
       on commit 65e3561, 71 cases and no failure.
   * - DR15
     - high
     - Trim registers that reset to the tt counts lose what production test wrote at every reset, and an ff die at
       27 C would then read 114.9 C and raise the alarm.
     - The store is volatile and loaded by the SoC after every reset, as the datasheet's trim procedure says. Trims
       reset to zero, which sets the trim error flag, and reading valid and the alarm stay low until a good trim is
       loaded.
     - Logic bench cases reset_values, untrimmed_fast_70c, untrimmed_fine_70c, reset_clears_trims and
       trim_from_model, and the reset test's reads of every address and the alarm. Run in the clean-clone run on
       commit 65e3561, 71 cases and no failure.
   * - DR16
     - high
     - Only equal trim counts were flagged. Swapped counts read a 70 C die as 0.0 C, and near-equal counts gave
       quotients of 22 bits that wrapped in the 16-bit register.
     - The trim error flag is set unless N10 - N60 lies between 3,000 and 12,000, straight from the held registers,
       and a quotient beyond 16 bits saturates with the flag set.
     - Logic bench cases trim_equal, trim_swapped, trim_near_equal, trim_span_2999, trim_span_3000, trim_span_12000,
       trim_span_12001, trim_span_30000, the four saturate cases and trim_error_live, and the planted fault
       trim_window_equal_only, which the logic bench catches. Run in the clean-clone run on commit 65e3561, 71 cases
       and no failure.
   * - DR17
     - medium
     - The whole-sensor bench tied the register port off at reset trims, so the store was never written or read in
       the whole-circuit run, and its reading at ss and 0 C would have been -114.5 C.
     - The d_cosim wrapper carries the register port in the deck's one input and one output vector. The sensor bench
       writes two patterns into every writable register and address 7, reads all eight addresses after each, writes
       trims that place its reading inside the register's range, and holds the reading to the formula on its own
       count within one 1/64 C step and the alarm to the reading.
     - Sensor bench at every corner, with benches/sensor.py checking 25 reads, the reading and the alarm. Run in the
       same run. Every read matched, the reading lay 0.04, 0.36 and 0.47 steps from the formula at tt, ss and ff
       (37.8, -43.8 and 107.2 C), and the alarm was low, low and high.
   * - DR18
     - medium
     - The flow fixed the core at 16,656 um2, which the trim store, reading and divider would fill past what
       placement can take.
     - The flow sizes its core from a utilisation of 50 %, maps for area with ripple-carry adders, and forms the
       numerator in the divider's own registers, where one adder serves the timer, the numerator, the division and
       the rounding.
     - Flow bench, routed with no violation and no negative slack at slow and fast with the 5 % derate. Run in the
       same run, 598.0 ns of setup and 0.083 ns of hold slack. The cell area misses its budget (see Design targets).
   * - R8
     - high
     - fine written at valid was ignored for a whole conversion, because the held setting was loaded at run rising,
       at a time-out and at a conversion's end, never when counting started, and the logic bench lowered fine again
       before the count began.
     - As DR14. fine and run are taken at the osc edge that starts the count.
     - The DR14 cases, and fine_held_fast and fine_held_fine, which hold fine through a whole conversion. Run in the
       clean-clone run on commit 65e3561, 71 cases and no failure.
   * - R9
     - medium
     - The model bench grows tu and tl until the model gives the 27 C core period, yet the documents called them
       comparator delays.
     - The documents call them effective turn-around times and say what they hold beyond the comparators. The model
       bench prints unscaled_agreement_pct, the agreement before the delays are grown, beside agreement_pct, and the
       comparators' own times.
     - Model bench at every corner. Run in the same run. unscaled_agreement_pct reads 0.90, 0.68 and 1.30 % at tt,
       ss and ff.
   * - R10
     - medium
     - The fine setting's step is not its resolution, since the estimated reading noise is several steps.
     - The noise bench prints the white and flicker part of each source, the threshold generator, each comparator,
       the bias and the converter's resistor, amplifier and copies, weighted by the conversion's own window from 0.1
       Hz. The datasheet gives each setting's noise beside its step.
     - Noise bench at tt, ss and ff, which has no row. Run on commit 980de47, whose noise bench and circuits are
       those of the clean-clone run, with the figures in the datasheet.
   * - R11
     - medium
     - A mistyped CORNER or TEMP emptied the last good run's folder before failing, make sim at two corners shared a
       folder, the README's use section had no run times, many printed figures had no unit, and the full results
       table stood in both the README and the datasheet.
     - Make checks CORNER and TEMP before it touches a folder, and each run has a folder of its corner and
       temperature. The README's use section gives each target's run time and a line of its output, and points to
       the datasheet for the full table. Printed figures carry their unit.
     - Each README command run at tt, and CORNER=xx, TEMP=abc and TEMP=71 for sim, pex, sweep and model, which
       stopped with the variable named and left the run folders untouched. Run by hand, with no automated test.
   * - R12
     - low
     - Every Python file opened with a summary docstring.
     - The docstrings are gone, and what a reader needs stands in the datasheet or the design notes.
     - No Python file in the project opens with a docstring. Read.

Block runs for the review
-------------------------

Each figure comes from a run of the named bench with ``signoff sim signoff/pomtic.toml BENCH`` at the named corner,
on the schematic unless the row says otherwise, where ``ff 27 C`` means ``--corner ff --at temp=27``. The
comparator bench takes the core's thresholds and ramp rate as ``--at high=0.225 --at low=0.14 --at rate=14.9e3``.

.. list-table::
   :header-rows: 1
   :widths: 8 22 30 40

   * - Id
     - Bench and corner
     - Figure
     - Result
   * - DR1
     - v2i at ff (1.32 V, 70 C)
     - idis at 0.10 V and at 0.12 V of drain, against idis at 0.40 V
     - 0.885 and 0.927 on the kept design (0.888 and 0.939 on the first cut, with the discharge devices at
       w=5u l=100u). V2 is 0.125 V there (vtgen at ff), so the discharge copy sits above its knee, and the
       remaining slope of the lv NMOS enters the sweep at ff (error_trim in the datasheet's results).
   * - DR2
     - loop at ss
     - phase margin, loop gain at DC, OTA gain, unity-gain frequency
     - 85.2 degrees, 62.5 dB, 53.8 dB and 56 kHz on the kept design, with the extracted wire loads (82.6
       degrees and 83 kHz on the first cut). The loop gain meets 60 dB; the OTA alone does not, because gate
       tunnelling in the pass and copy gates loads its output.
   * - DR2
     - startup and bias_start at ss
     - enable_us, settle of I in R
     - 31.2 us and 12.6 us on the extracted kept design, from the clean-clone run (31.5 us and 14.7 us on the
       first cut's schematic, with the old band of bias_start).
   * - DR3
     - comp at ff 27 C, 1.08 and 1.32 V, at the core's thresholds (0.225 and 0.140 V) and ramp rate
       (14.9 mV/us)
     - delay from the input crossing to the latch flipping, upper and lower
     - Upper 262.1 and 256.7 ns, lower 202.5 and 199.1 ns on the kept design, so both delays together move
       8.8 ns against the 12 ns budget. The first cut, with input pairs at w=10u and four tail units, moved
       6.8 ns at the bench's default thresholds of 0.32 and 0.15 V and 19 mV/us.
   * - DR8
     - startup at ff 70 C 1.08 V, and at ss 0 C 1.32 V
     - supply_us, enable_us
     - 34.7 us and 35.9 us at ff, and 32.3 us and 34.0 us at ss, on the first cut's schematic. The crossing
       table below gives the kept design.
   * - DR8
     - startup at tt with worst and with best passives, 1.2 V, 27 C (a development configuration, not
       committed, that adds these two corners to signoff/pomtic.toml)
     - supply_us, enable_us
     - 46.0 us and 47.5 us with worst passives, 32.6 us and 33.9 us with best, on the first cut's schematic,
       with the discharge devices at w=5u l=100u. On the kept design the crossing table gives 24.1 and 25.8 us
       with worst passives.
   * - DR8
     - vtgen at ff 70 C 1.08 V
     - V2
     - 0.123 V, above the 0.12 V floor of the discharge copy.

Crossing runs
-------------

Each crossing ran the shortest bench of every block and the startup, sweep and supply benches of the core once,
with the commands of ``make crossings`` (``signoff sim benches/crossings.toml``), outside CI. The v2i, startup,
sweep and supply benches were rerun on the kept design, with ich on its own track in the latch, the comparator's
output bus lifted off its tail bus and the converter's degenerated tail. The startup, sweep and supply benches
ran on the extracted core. The bias, vtgen, comp and latch benches, V2 and the comparator delays among them, ran
on the block schematics of the design before those changes, which left those blocks as they were. The sweep and
supply benches set their own temperatures, so their figures of sf and fs are the same at 0 and 70 C.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 12 12 10 16

   * - Crossing
     - error_c
     - error_skin_c
     - shift_c
     - supply_us
     - enable_us
     - V2
     - comparator delay, upper and lower
   * - ss, 0 C, 1.32 V
     - 0.072 C
     - 0.023 C
     - 0.340 C
     - 30.9 us
     - 33.4 us
     - 0.210 V
     - 358 ns, 256 ns
   * - ff, 70 C, 1.08 V
     - 0.144 C
     - 0.144 C
     - 0.106 C
     - 22.9 us
     - 23.8 us
     - 0.123 V
     - 277 ns, 181 ns
   * - sf, 1.2 V, 0 C
     - 0.258 C
     - 0.164 C
     - 0.070 C
     - 23.7 us
     - 25.6 us
     - 0.194 V
     - 311 ns, 186 ns
   * - sf, 1.2 V, 70 C
     - 0.258 C
     - 0.164 C
     - 0.070 C
     - 20.2 us
     - 21.7 us
     - 0.169 V
     - 265 ns, 111 ns
   * - fs, 1.2 V, 0 C
     - 0.106 C
     - 0.106 C
     - 0.279 C
     - 19.6 us
     - 21.2 us
     - 0.162 V
     - 377 ns, 304 ns
   * - fs, 1.2 V, 70 C
     - 0.106 C
     - 0.106 C
     - 0.279 C
     - 16.0 us
     - 31.9 us
     - 0.136 V
     - 328 ns, 251 ns
   * - tt, worst passives
     - 0.109 C
     - 0.062 C
     - 0.109 C
     - 24.1 us
     - 25.8 us
     - 0.166 V
     - 358 ns, 258 ns
   * - tt, best passives
     - 0.078 C
     - 0.040 C
     - 0.102 C
     - 16.7 us
     - 18.0 us
     - 0.170 V
     - 300 ns, 210 ns
   * - ss, best passives
     - 0.311 C
     - 0.236 C
     - 0.566 C
     - 20.4 us
     - 21.6 us
     - 0.212 V
     - 300 ns, 205 ns
   * - ff, worst passives
     - 0.286 C
     - 0.089 C
     - 0.029 C
     - 32.5 us
     - 34.6 us
     - 0.120 V
     - 323 ns, 223 ns

No block stopped working and no row of the specification was missed at any crossing, so no crossing became a
corner of its own. The discharge copy keeps at least 0.885 of its current at 0.10 V of drain at every crossing
(v2i bench), and V2 stays at or above 0.120 V.

Design targets
--------------

These are the project's margins, not rows of the specification. Figures at the corners come from a clean-clone
run of .ci/run (``make test``, which runs ``signoff run`` on each configuration in signoff/) on the extracted
core, on commit 65e3561, and at the crossings from the table above.

.. list-table::
   :header-rows: 1
   :widths: 22 14 30 34

   * - Target
     - Limit
     - Worst figure
     - Status
   * - Start-up, supply and enable
     - 40 us
     - 34.6 us (enable, ff with worst passives)
     - Met. Before the discharge devices were shrunk it was 42.1 us at tt on the extracted core and 47.8 us
       with worst passives on the schematic (see the design notes).
   * - Error after trim
     - 1.0 C
     - 0.311 C (ss with best passives), 0.156 C at the corners (ff)
     - Met. It was 0.775 C at ff before the sink pull-down was removed and the comparator tail cut to three
       units.
   * - Supply shift
     - 0.15 C on the extracted core, 0.10 C on the schematic (0.75 C before)
     - 0.566 C (ss with best passives), 0.340 C at the corners (ss), 0.232 C on the schematic (ss)
     - Missed at ss, at fs and at ss with best passives, met at tt (0.103 C), ff (0.106 C) and the other
       crossings. On the first layout it was 0.483 C at ff and 0.088 C at ss. The layout change and five
       compensations are recorded in the design notes: every compensation that holds the comparator delays
       against the supply either uncovers V1 - V2 and the charge current, which the bias current's rise cancels
       today, or bends the error after trim.
   * - Cells of the routed pomtic_ctrl (DR18)
     - 18,000 to 22,000 um2, 200 to 250 flip-flops
     - 22,457 um2 with 171 flip-flops (flow bench)
     - Area missed by 2 % on the third attempt, flip-flops under the range, which costs nothing. The first grown
       controller read 35,185 um2. Mapping for area with the numerator formed in the divider's registers gave
       26,779 um2, a clock tree of small buffers 25,833 um2, and one shared adder with unbuffered ports the
       figure here. The design notes give each step and the attempt that was not kept.
   * - res overshoot after a supply ramp
     - 10 %
     - 8.8 % (ff)
     - Met. It was 19.4 % at ff before the converter's tail was degenerated.
   * - Phase margin
     - 65 degrees
     - 68.0 degrees (ff)
     - Met. It was 68.8 degrees before the nulling resistor went to 1.7 MOhm.
   * - sigma/mean of the period, 200 samples of ``make mc``
     - 1.6 %
     - 1.48 % on the extracted core of commit 1852639, whose circuits and layout are those of 65e3561, 90 %
       interval 1.37 % to 1.61 %
     - Met on the second of two attempts, with the upper end of the interval 0.01 % above the target.
       The first attempt, comparator input pairs and loads at twice the area, brought the comparator offset
       from 0.85 mV to 0.59 mV sigma (100-sample DC run at tt) but bent the error after trim to 1.66 C at ff
       on the schematic, so it was not kept. The second widened the input pairs alone to w=20u and shrank the
       capacitor units to 12.6 um, and read 1.49 % (1.38 % to 1.63 %). Before both attempts it was 1.83 %
       (1.70 % to 2.01 %), and before the supply and start-up changes 1.47 % (1.36 % to 1.61 %).

The intervals take sigma from a chi-square distribution with 199 degrees of freedom.

Stretch rows
------------

Both stretch rows are met on the extracted core: power_low reads 2.82 uW at tt against 3 uW, and
error_trim_skin 0.145 C at ff against 0.5 C. They read 3.07 uW and 0.607 C before. Each attempt was screened
on the schematic with the sweep bench at ff and the power bench at tt, and is described in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Row
     - Attempt
     - Result
   * - error_trim_skin
     - No pull-down on the sink node of the converter.
     - Kept. idis no longer falls against ich at 70 C, and the error at ff fell from 0.58 to 0.29 C on the
       schematic.
   * - power_low
     - Two gain-stage units in each comparator instead of three.
     - Not kept. 2.82 uW at tt, but the error at ff rose from 0.29 to 0.42 C on the schematic.
   * - power_low
     - Three tail units in each comparator instead of four.
     - Kept. 2.82 uW at tt, and on the schematic the error fell from 0.29 to 0.15 C at ff and fell at tt and
       ss too. On the extracted core the supply shift at ff fell from 0.516 to 0.483 C.
