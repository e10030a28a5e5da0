Design review
=============

The plan was reviewed before the first circuit was drawn, by working concrete cases through it at the worst
corner. This table keeps each fault that held for the plan, the fix taken, and the test or run that covers it.
R1 came from a second reading of the plan and the specification. Status names what has been run so far.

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
     - The discharge diode and copy run in weak inversion at w=5u l=100u, and V2 stays above 0.12 V when fast
       and hot.
     - The v2i bench sweeps idis against its drain voltage at ff and 70 C (see the results below), and the
       sweep bench runs at ff. Run.
   * - DR2
     - high
     - Shunt compensation of the OTA against the resistor line slews through the pass device's whole gate
       swing on a small current, so the first edge at ss comes after 50 us.
     - Miller compensation with a 2 MOhm nulling resistor from the pass gate to the resistor node, and a
       replica that presets the pass gate while en rises.
     - Loop bench at ss with R as its 16 units, startup.enable_us at ss, and bias_start with I in R. Run.
   * - DR3
     - high
     - The supply budget counted one comparator delay and no OTA gain, so two delays and a weak OTA could use
       the whole 1.5 C of supply shift.
     - The budget is held in ns at the shortest period, with 12 ns for both comparator delays together, and
       the loop gain at ss is reported beside the phase margin.
     - Comparator ramp bench at 1.08 and 1.32 V at ff and 27 C, the loop bench's dc_gain_db, and the supply
       bench at ff. Run.
   * - DR4
     - high
     - A model that takes C from the netlist misses the comparator gates, switches and wiring on the timing
       node and reads the period 3 to 7 % short.
     - Ceff is to be fitted at each corner from the slope of the timing-node ramp with the whole core attached.
     - model.agreement_pct at every corner. Not built yet (the model is pending).
   * - DR5
     - medium
     - The fast-setting window ignored the 64-cycle wait, the wait for the first edge, the synchroniser and the
       parasitics in T.
     - T is held between the window's bounds with td and the gate load included, and conversion time is taken
       from run rising with the core off.
     - model.fast_ms at ss and model.fast_lsb_c at ff. Not built yet (the model is pending); the sensor bench
       prints conversion_us at each corner meanwhile.
   * - DR6
     - medium
     - An oscillator that never toggles leaves the logic counting forever, with no valid pulse and no way for
       run to turn the core off.
     - pomtic_ctrl ends any conversion 2^17 - 1 cycles after its start with overflow and valid, and run low
       abandons a conversion that has not started counting.
     - Logic bench cases with osc held low, held high and stopped. Built in the logic, the bench is not built
       yet (pending).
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
     - Not built yet: the layout is pending, and the pending row names this rule.

Block runs for the review
-------------------------

Each figure comes from a schematic run of the named bench with ``signoff sim signoff/pomtic.toml BENCH`` at the
named corner, where ``ff 27 C`` means ``--corner ff --at temp=27``.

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
     - 0.888 and 0.939. V2 is 0.125 V there (vtgen at ff), so the discharge copy sits above its knee, and
       the remaining slope of the lv NMOS is covered by the sweep at ff (error_c 0.64 C).
   * - DR2
     - loop at ss
     - phase margin, loop gain at DC, OTA gain, unity-gain frequency
     - 82.6 degrees, 62.5 dB, 53.8 dB, 83 kHz. The loop gain meets 60 dB; the OTA alone does not, because gate
       tunnelling in the pass and copy gates loads its output.
   * - DR2
     - startup and bias_start at ss
     - enable_us, settle of I in R
     - 31.5 us and 14.7 us.
   * - DR3
     - comp at ff 27 C, 1.08 and 1.32 V
     - delay from the input crossing to the latch flipping, upper and lower
     - Upper 215.6 and 211.1 ns, lower 161.7 and 159.4 ns, so both delays together move 6.8 ns against the
       12 ns budget. The supply bench at ff gives a reading shift of 0.09 C.
   * - DR8
     - startup at ff 70 C 1.08 V, and at ss 0 C 1.32 V
     - supply_us, enable_us
     - 34.7 us and 35.9 us at ff, and 32.3 us and 34.0 us at ss.
   * - DR8
     - startup at tt with worst and with best passives, 1.2 V, 27 C (a development configuration, not
       committed, that adds these two corners to signoff/pomtic.toml)
     - supply_us, enable_us
     - 46.0 us and 47.5 us with worst passives, 32.6 us and 33.9 us with best. The worst-passive crossing is
       the closest of all to the 50 us limit.
   * - DR8
     - vtgen at ff 70 C 1.08 V
     - V2
     - 0.123 V, above the 0.12 V floor of the discharge copy.
