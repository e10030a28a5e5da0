Design notes
============

Each entry is a failure met while building the design, with its cause and the fix that was kept. Figures come
from schematic runs of the block benches named in each section, except where a section names the extracted
core.

Operating point
---------------

The architecture's operating point was a target. The kept design sat at the schematic figures below, at tt, 1.2 V
and 27 C, when the operating point was set. VTN and k come from the vtgen bench, alpha from the sweep bench, and
the rest from the operating_point bench, which takes Ceff as the current of the charge switch over the slope of
the middle half of the rising ramp, with the whole core attached, and each delay from the comparator's threshold
crossing on cap to the osc edge. That bench now runs the extracted core, and the last column comes from
``signoff sim signoff/pomtic.toml operating_point --corner tt`` on commit dccdc03, with alpha from the sweep bench
of the clean-clone run on 65e3561.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
     - Schematic
     - Extracted core
   * - V1, V2
     - 0.32 V, 0.15 V
     - 0.268 V, 0.168 V
     - 0.268 V, 0.168 V
   * - VTN of N1
     - not given
     - 0.336 V
     -
   * - k, (V1 - V2) / VTN
     - not given
     - 0.298
     -
   * - current into cap
     - 50 nA
     - 49.9 nA
     - 49.9 nA
   * - Ceff
     - 2.6 pF
     - 4.22 pF
     - 4.22 pF
   * - delay of the upper and the lower comparator
     - about 0.2 us each
     - 194 ns and 160 ns
     - 394 ns and 325 ns
   * - alpha
     - -0.18 %/K
     - -0.323 %/K
     - -0.334 %/K
   * - T
     - 18 us
     - 17.69 us
     - 18.50 us

V1 has to sit below the threshold of its own device (see the threshold generator below), which left a swing of
100 mV where the target had 170 mV. The capacitor grew from 2.4 to 4.0 pF of cap_cmim to keep T near 18 us on
the same current, and the comparator gates and the wiring add about 0.2 pF. The ramp runs on past each threshold
for one comparator delay before it turns, so each half period holds both delays and
T = 2 Ceff (V1 - V2) / I + 2 (td upper + td lower), which gives 17.62 us against the 17.69 us simulated on the
schematic, with each delay near 1 % of T. On the extracted core it gives 18.37 us against 18.50 us, and each delay
is about 2 % of T.

alpha is almost twice the estimate, because k itself falls with temperature. V1/VTN falls a little and V2/VTN
rises a little from 0 to 70 C, so V1 - V2 falls faster than VTN. Over the corners Ceff runs from 3.81 pF (ff) to
4.62 pF (ss) and T from 10.68 us (ff, 70 C) to 26.16 us (ss, 0 C), which is 0.60 T to 1.48 T, a little wider
than the 0.68 T to 1.42 T of the estimate. By the architecture's window, 65 periods of 26.16 us and 67 us still
fit in 2 ms, and 64 periods of 10.68 us at 0.345 %/K give 2.4 counts per C, so the kept T needed no move.

Bias source
-----------

The NMOS copy sank 11.5 % more than the PMOS copy, because the lv NMOS keeps a strong drain sensitivity even at
l=8u (8 % from 0.3 to 0.6 V of drain). The diode of the beta multiplier (xm1) was widened to w=1.16u so that a
unit NMOS at mid-supply sinks the pbias current.

Eight parallel units of w=1u gave 74 nA where one w=8u device gave 103 nA, because of the narrow-width effect.
The ratio was retuned to 8 with six resistor units.

A mismatch spread of 3.3 % in the bias current pushed the threshold generator past its share. The diode and
the mirror (xm1, xm3, xm4) are now two by two arrays of unit segments, which gives 1.6 %.

With en low, the ratioed branch leaked 10 nA through the resistor at ff and 70 C. A switch (xcut) now cuts
that branch while the core is off.

Threshold generator
-------------------

The first generator ran N1 at l=6u in moderate inversion. Its V1 (0.273 V at tt) sat above the NMOS threshold
of its own geometry (0.240 V at tt, 0.171 V at ff and 70 C), so the generator missed its requirement at every
corner, and with a long N1 no sizing can keep V1 below VTN while V2 stays above 0.12 V when fast and hot. The
kept generator runs N1 and N3 below their own thresholds on short channels, whose reverse short-channel effect
raises VTN to 0.34 V (N1) and 0.33 V (N3) at tt.

The short-channel generator took six sizings, three for V1 and V2 below VTN and three more for the strength of
the V2 node.

* N1 w=1u l=1u, N2 w=24u l=4u, N3 w=3u l=0.5u. With N2 and N3 at equal W/L, V2 fell at less than half the rate
  of V1, and V1 - V2 fell at 0.46 to 0.54 %/K with only 48 mV left at ff and 70 C. N3 was given several times
  the W/L of N2, which adds a PTAT term and flattens the slope.
* N1 w=0.8u l=1u, N2 w=4u l=4u, N3 w=1.75u l=0.25u. V1 - V2 fell 0.71 % from 1.08 to 1.32 V, because the bias
  current rises 5 % over that range and the drain of N2 follows vdd. N1 at l=1u came within 0.95 of its
  threshold at ff and 70 C, where the slope of V1 flattens, and bent V1 - V2 by 0.9 C after trim. N1 now runs
  at l=0.35u.
* The same channels as single devices gave a mismatch sigma of 4.4 % on V1 - V2, because N1 and N3 had under
  0.5 um2 each. N1 is now eight series segments of one 0.35u channel, which keeps its short-channel threshold
  and W/L at 64 times the area.
* With N2 at w=8u l=32u and N3 as eight segments of w=8u l=0.18u, the N2 and N3 branch carried only 1.4 nA at
  ss and 0 C. In the core, the lower comparator's tail follows the timing ramp and couples it into V2 through
  the input gate, and on that 20 MOhm node V2 wandered by 7 % every period and crept for tens of us after
  power-up. The first period after start-up was then 0.5 % off, and the start-up rows missed at ss.
* The first generator's N2 (w=8u l=16u) and N3 (w=2u l=8u) under the short N1 carried 10 nA at ss and fell at
  0.48 %/K at ff, because a long N3 has as low a threshold as N2, so V2 clears 0.12 V only with N2 wider than N3.
* A single N2 of w=24u l=8u over four N3 segments of w=32u l=0.18u carried 25 nA at ss, but V1 - V2 fell 0.76 %
  over the supply range because N2 follows its drain, and bent 0.98 C at ff. N2 is now two series segments of
  w=30u l=3.5u and N3 four segments of w=17.5u l=0.3u, which carry 33 nA at ss, move 0.05 % over the supply
  range and bend at most 0.43 C. V1 - V2 falls at 0.38 %/K at ff, slightly steeper than at tt.

Voltage-to-current converter
----------------------------

A plain five-transistor OTA with an NMOS mirror load gave 38 to 42 dB, because the lv NMOS has an Early voltage
of only 3 to 8 V even at l=64u. The load is now a self-cascode NMOS pair.

Pass and copy units of w=0.5u l=80u leaked about 1.1 nS each through the gate oxide at 0.75 V, which cut the OTA
gain to 42 dB. Units of w=0.3u l=48u leak less, but the tunnelling current still holds the OTA at 49 dB at tt
and 54 dB at ss.

A 1 pF Miller capacitor with a 120 kOhm nulling resistor gave 17 degrees of phase margin, because the pass stage
has a gain of only about 2.4 and the capacitor mostly loaded res. A 2 MOhm nulling resistor (rppd with b=15)
and 2.25 pF give 70 to 83 degrees.

With en low the core drew 1.4 uA, because the pull-up on the pass gate drove the OTA input pair backwards into
its load. A series switch now cuts the OTA output from the gate while the core is off.

The enable start-up took 25 to 32 us. The Miller capacitor sat at vdd while off, kicked res below vss when en
rose and then recharged through the nulling resistor. Its zero node is now held near its working voltage while
off, with the resistor switched away from res, and I in R settles within 1 % in 12.3 us at ss.

A discharge diode and copy of w=20u l=25u ran at a VGS of 33 mV at ff and 70 C, so the copy sank up to 78 %
more than the charge copy. They were then drawn at w=5u l=100u.

At w=5u l=100u the discharge diode's gate settled with a time constant of about 5 us from 0 V at en, and at
tt it was still 1.5 mV low when the first discharge began, 4.5 % of the discharge current. The first period
ran 1.4 % long, so the first valid edge was the second one, at 40 to 42 us on the extracted core and 47.8 us
with typical transistors and worst passives on the schematic. A precharge of sink from a copy and diode at
twenty times the current, switched by the converter's preset timer, was tried first. It helped the supply
ramp but not the enable edge, because the timer's window closes before the amplifier settles. The diode and
copy are now w=3.5u l=70u at the same W/L. Their mismatch rises from 0.48 % to 0.64 % of idis in a 200-sample
DC run at tt, and the first period is then within 0.03 % of the settled one.

The preset window first closed 0.3 to 0.6 us after en, inside the bias start-up kick, because the timer runs
from pbias and the kick holds pbias low. While pbias was low the amplifier's tail ran at 12 to 30 times its
100 nA, and the replica preset the pass gate from a kicked nbias, so res overshot its settled value by 14.8 % at
tt and 19.4 % at ff after a supply ramp (bias_start on the extracted core). Removing the replica and the timer
changed little at tt but put bias_start at ss at 20.05 us on the schematic, and a start-up current for the
amplifier that the kick does not move left the Miller capacitor to relax through the nulling resistor, which
put the first valid edge at ss beyond 50 us. The kept fix puts the tail's source on a PMOS in triode (about
70 kOhm at the settled current) and widens the tail to 1.1u, so its peak current in the kick is about a third
lower, lengthens the timer to l=16u, so the window closes 1.0 to 3.8 us after en and 2.3 to 3.7 us after a
supply ramp, narrows the replica sink to w=1.4u and widens the nulling resistor to 1.7 MOhm. res then overshoots
by 4.1, 0.5 and 8.8 % at tt, ss and ff. Start-up from the supply at ss is 0.2 us slower, bias_start at ss
0.8 us slower and the phase margin at ff 0.8 degrees lower, at 68 degrees.

A replica built as one 3u device did not match the 0.3u pass units because of the narrow-width effect. It is
now built from the same five units.

A pull-down of w=0.3u l=4u held the sink node at vss while the core was off, with its gate at vss while it
ran. The discharge diode runs in weak inversion at a VGS of only 0.17 V at ff and 70 C, and the pull-down, at a
W/L close to the diode's, took a share of the diode's current that grew steeply with temperature. In the v2i
bench at ff, idis over ich fell from 0.980 at 0 and 35 C to 0.967 at 70 C, and the sweep bench read 0.58 C of
error after trim at ff on the schematic. The pull-down is gone, since the diode itself empties the sink node
once the feed turns off. idis over ich now runs from 0.981 to 0.988 over 0 to 70 C, the error at ff is 0.29 C
on the schematic, and the off current at ff and 70 C fell from 23 to 17 nA.

Comparators and latch
---------------------

The first comparator took 543 ns, because its gain device tripped well below the balance of the mirror, so the
first-stage output had to swing 0.3 V on a few nA. The gain device is now sized near the mirror's current
density (w=0.75u l=1u), which gives about 230 ns. A much weaker gain device was faster but its trip level sat
above the first stage's output range at low common mode, and the lower comparator never tripped at 0.12 V.

The latch inputs tripped at vdd/2, so the slow comparator edge turned the supply drift of that threshold into
5.4 ns per comparator. Strong NMOS inputs with weak PMOS (w=0.15u l=2u) put the trip point near VTN, about 2 ns.

At en, the bias start-up pulls pbias close to vss for about 1 us, which drove both comparator outputs high and
let osc rise for 18 ns. osc is now taken from the reset-dominant side of the latch.

A single reset switch on cap leaked 2.1 nA at ff and 70 C. The reset is now two stacked switches whose middle
node is lifted to vdd while the core runs, and it leaks 0.05 nA.

A discharge switch of w=0.5u l=0.5u fed 0.1 to 0.3 nA of gate tunnelling current into cap, rising with vdd, so
the discharge ramp grew 41 ns at 1.32 V. The switch is now w=0.15u l=0.13u.

With the charge-switch wells at vdd, ich moved 30 mV over the supply range through the body effect. The wells
now sit on ich.

The two comparator offsets move the turning points of the ramp. A 30-sample run of the period at tt on the
schematic that measured the swing, both ramp slopes and both delays of each sample put the delays, which carry
the offsets, at 1.09 % of the 1.59 % spread, the swing at 0.63 %, the charge ramp at 0.54 % and the discharge
ramp at 0.71 %. Runs with the kit's mismatch switched off (mm_ok=0) in the input pairs or in the mirror loads
alone showed the two in about equal parts. Pairs and loads at twice the area cut the offset from 0.85 to
0.59 mV but bent the error after trim at ff to 1.66 C. The input pair alone is now twice as wide (w=20u l=2u),
which keeps it in weak inversion and moved the error at ff by 0.02 C. Its gates added about 0.2 pF to the
timing node, so the capacitor units shrank from 12.9 um to 12.6 um to hold T. On the extracted core the wider
pair raised the supply shift at ff from 0.40 to 0.52 C, which is within the project's 0.75 C target.

Each comparator drew four tail units and three gain-stage units. With three tail units the analog power falls
by 0.24 uW to 2.82 uW at tt, and on the schematic the error after trim falls from 0.29 to 0.15 C at ff, 0.12 to
0.08 C at tt and 0.19 to 0.15 C at ss, and the supply shift at ff from 0.14 to 0.09 C. Two gain-stage units
saved the same power but raised the error at ff from 0.29 to 0.42 C, so the gain stage keeps three.

A 10 ns time step left 5 ns of noise on the period in the latch bench, and in the core a 20 ns step read the
period 0.1 % short. The benches took a 100 ns step with trtol=1, which agreed within 0.01 % with a 5 ns step at
tt (see Simulation settings for the 50 ns step that replaced it).

Core
----

The comparator inputs kick V1, V2 and the bias lines at every edge of the oscillator, and the kick held them
outside 1 % of their final values, so a plain settling test never passed. The core now holds 0.6 pF of cap_cmim
on V1 and on V2 and 0.3 pF on each bias line, which leaves a ripple of about 1 % of each node in the periodic
steady state. The bias_start bench first took each node's final envelope over the last two periods, widened by
1 % of its mean, as the final state. That band was looser than the row's 1 %: at ss on the schematic it read
14.7 us while a plain 1 % band around V2's final mean gave 17.5 us, because V2 carries 1.6 % of ripple there.
The bench now takes each node's time-weighted mean over the last two periods, after at least three whole
periods, and counts the node as settled once it stays within 1 % of that mean plus half of its own peak-to-peak
ripple. It prints the ripple and the settling time of each node, and the peak of res over its settled mean.

Simulation settings
-------------------

With a 100 ns step limit, the extracted and the schematic core at ff read two periods out of about nine
0.9 % short, whenever a time point landed at one phase of the latch's switching. The sweep then read 1.78 C of
error at 30 C. A 50 ns limit gives the same period as a 20 ns one within 0.001 us, and every core transient
now runs with it.

The sweep, supply and vref benches run each core transient as an ngspice process of its own, one at a time.
Each run halts at the second rising edge of osc and runs on for eight and a half of that first period, and the
settled period is the mean of its last four periods.

Two of 200 mismatch samples, the sweep at ss and 1.32 V and the sweep with worst passives stopped with
'timestep too small' at the vref node just after en rose. Each such run passed with any small change to the
tolerances, so the failure is one of convergence and not of the circuit. The current tolerance abstol is now
1e-13, which suits currents of a few nA, and every node has a 10 TOhm shunt (rshunt), which leaks 20 fA from
the timing node against 50 nA of ramp current. All four runs complete with both settings.

A mistyped ``make sim CORNER=xx`` or ``TEMP=abc`` emptied the folder of the last good run before it failed, and
``make sim`` at a second corner wrote over the first, because every run shared one folder and signoff sim empties
its folder before it reads its arguments. Each run of ``make sim``, ``pex``, ``sweep`` and ``model`` now writes to
a folder of its own corner, and of its temperature for sim and pex, and make checks CORNER and TEMP before any
command runs. With TEMP at 27 by default, ``make sim CORNER=ss`` ran at 27 C instead of the corner's 0 C, so
TEMP now defaults to the corner's own temperature.

Supply
------

The extracted core followed the supply five times as much as the schematic at ff (24 ns of period over 1.08 to
1.32 V against 4 ns, a shift of 0.483 C against 0.087 C). The couplings of the extracted netlist were sorted by
net pair and deleted in scratch copies of it, and the supply_108 and supply_132 decks of the supply bench were
rerun on each copy at ff and 27 C. Rail-to-rail nets are the comparator outputs, osc and the latch's inner nodes.

.. list-table::
   :header-rows: 1
   :widths: 50 14 18

   * - Couplings deleted
     - Capacitance
     - Period change over the supply
   * - none (extracted core as drawn)
     - 0
     - 23.0 ns
   * - every coupling of the netlist
     - 2109 fF
     - 6.3 ns
   * - rail-to-rail nets to every other net
     - 30.5 fF
     - 2.8 ns
   * - rail-to-rail nets to ich
     - 8.5 fF
     - -0.1 ns
   * - charge_on_b to every other net
     - 5.4 fF
     - -0.2 ns
   * - q to every other net
     - 5.5 fF
     - 15.6 ns
   * - the upper comparator's output to its own tail
     - 3.5 fF
     - 21.4 ns
   * - rail-to-rail nets to cap
     - 0.63 fF
     - 26.8 ns
   * - none, schematic core
     -
     - 4.0 ns

Nearly all of the extra sensitivity came through ich, the node between the charge copy and its switches. The switch
and its dump have their wells on ich, so their gates kick ich equally and oppositely. In the latch's middle channel
ich ran on Metal2 for 17.7 um beside charge_on_b and 9.6 um beside q, which broke that balance by 5.3 fF net. At
each lower turn ich fell by about 80 mV, and the ramp stalled while the 55 nA copy refilled it: 5.3 fF times the
0.24 V of supply range over 55 nA is 23 ns, against 22.7 ns measured. ich now has the bottom track to itself, with
the static enable_b above it as a shield over its whole run, and the comparator's output bus runs 1.2 um above its
tail bus instead of 0.5 um. The supply bench on the extracted core then read 0.112 C at ff (from 0.483 C) and 0.102
C at tt (from 0.205 C), before the converter's start-up change, and the final design reads 0.106 and 0.103 C.

At ss the old layout had hidden the schematic's own sensitivity, because the same couplings that added 0.4 C at
ff happened to cancel it there. With them gone the extracted core reads 0.340 C at ss (0.088 C before), against
0.232 C on the schematic. Deleting every rail-to-rail coupling of the new extracted netlist at ss moves the
period change only from -25.3 to -24.2 ns, while deleting every coupling gives -11.9 ns. The rest of the
extracted sensitivity at ss is load on the comparators' own nodes, which makes their delays longer, and the
delays follow the bias current in proportion. The wiring on the two first-stage nodes (10.9 fF each, of which
4.2 fF to the diode node, 2.0 fF to the tail and 3.3 fF to vss) carries 11 ns of it: deleting those
capacitors alone gives -14.4 ns. Moving the first-stage buses 2 um from the diode's took the node only to
10.5 fF, because most of it lies between the interleaved strips of the pair and the mirror, and the supply
bench read 0.332 C at ss and 0.117 C at ff, so the buses were left where they were.

The share of each term was taken from the supply bench's decks at 27 C, with cap, V1, V2 and osc saved on a 10 ns
step at 1.08 and 1.32 V, on the schematic and on the extracted core of the first layout. Each settled period splits
into the rise from V2 to V1, the upper excursion above V1, the fall and the lower excursion below V2. The delay
runs from cap crossing the threshold to the osc edge.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17

   * - Change from 1.08 to 1.32 V
     - ff
     - ss
     - ff, extracted, first layout
   * - period
     - +4.0 ns
     - -17.0 ns
     - +23.0 ns
   * - rise, V2 to V1
     - +5.6 ns
     - +3.4 ns
     - +11.6 ns
   * - upper excursion
     - -1.5 ns
     - -11.8 ns
     - -3.4 ns
   * - fall, V1 to V2
     - -0.2 ns
     - -0.6 ns
     - -0.6 ns
   * - lower excursion
     - +0.2 ns
     - -8.0 ns
     - +15.4 ns
   * - upper delay to osc
     - -4.1 ns
     - -11.6 ns
     - -6.2 ns
   * - lower delay to osc
     - -1.3 ns
     - -6.2 ns
     - -1.7 ns
   * - V1 - V2
     - +0.066 %
     - +0.039 %
     - +0.104 %
   * - rising and falling slope
     - -0.057 %, -0.052 %
     - +0.017 %, -0.018 %
     - -0.097 %, -0.029 %

The bias current rises 4.2 % over the supply range at ff (a pbias copy at fixed drain voltage, bias block
alone), because the drain of xm2 follows vdd. That rise shortens both comparator delays and lifts V1 - V2, and
the two cancel at ff but not at ss. On the comparator bench at ff, 27 C, the core's thresholds (0.225 and
0.140 V) and its 14.9 mV/us ramp, the delay to the latch flipping falls by 5.4 ns (upper) and 3.4 ns (lower)
from 1.08 to 1.32 V. With the bias current held fixed it rises instead, by 2.1 and 3.2 ns, because the latch's
ratioed input gates trip at a level that rises with vdd (3.9 ns of the upper delay).

Five compensations were tried on the schematic in scratch copies, each judged by the same split at ff and ss
and by the supply and sweep benches. None was kept.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - The bias current held against the supply by a cascode on xm2 with an ideal gate voltage
     - The period falls by 78 ns at ff. V1 - V2 falls 0.79 % with the supply at a fixed bias current, and only
       the bias current's own rise holds it today.
   * - The comparators alone on a second, ideally cascoded bias
     - The period rises by 22 ns at ff. The delays now rise with vdd (upper 3.4 ns, lower 5.2 ns), the latch
       trip among them.
   * - The comparators on a copy of the charge current (a PMOS copy of the pass gate, a self-cascoded NMOS
       mirror that holds its current within 0.64 % over the supply, and a PMOS diode), with a stage inside each
       comparator whose pull-up is one unit current, so that it trips at a level that does not follow vdd
     - Both delays hold within 0.9 ns at ff, and the supply bench on the schematic reads 0.027 C at tt and
       0.126 C at ss, at 2.74 uW. The comparators' current no longer rises with temperature, so their delays
       bend the period, and the sweep at ff reads 1.07 C of error after trim on the schematic (0.15 C before)
       and 0.43 C over 30 to 45 C. Not kept.
   * - The same with the tails left on pbias, or the trip stage alone on pbias
     - 0.26 C of error at ff but the delays still follow vdd (upper 5.2 ns, lower 1.9 ns at ff, period -21 ns at
       ss), or -14 ns of period at ff. Not kept.
   * - Every block on a bias current that holds against the supply: xcut of the bias block turned into a
       cascode of xm2, its gate from a PMOS unit into a long NMOS diode, N2 of the threshold generator cascoded
       from the same gate, and the current-set trip stage in each comparator
     - The bias current moves 0.4 % over the supply (4.2 % before) and both delays hold within 1.8 ns at ff and
       3.7 ns at ss, but the period still moves 7.7 ns at ff and -19.0 ns at ss. The terms that the bias
       current's rise cancels today take over: V1 - V2 through P1's channel-length modulation (+0.105 % on the
       threshold generator alone) and the charge current through the converter's finite loop gain at ss (the
       rising slope +0.072 %). Not kept.

With the current-set trip stage the latch flips within one 50 ns time step, and the supply bench's edges then
fall on the step grid (periods of 12.356, 12.412 and 12.466 us in one run at ff). A 20 ns step removes this at
16 % more run time. The kept design has no such stage and keeps the 50 ns step.

Logic input bridge
------------------

The first whole-sensor run through d_cosim read 1161 counts where the logic alone, in Icarus, reads 1153 for
the same oscillator period. The Verilog side saw about one extra reference-clock edge every hundred cycles. The
adc_bridge had a 20 mV window, and where an analog time point landed inside it the bridge put out the unknown
state, so Verilog saw two rising edges (0 to x, then x to 1). A window of 2 uV around mid-supply leaves no
time point inside it, and the count then agrees with the pure Icarus run.

Conversion logic
----------------

The trim error flag of the first grown pomtic_ctrl was a register written at the end of each division. After
a reset, or after the SoC wrote a trim, it kept the state of the last division, so good trims read as an error
and bad ones as good until a conversion had run. The flag now comes from the held trims through the window
check, ORed with a saturation bit that the last division sets and a trim write clears. Reading valid and the
alarm are gated by it, and both are cleared while it is set, so a bad trim written later cannot leave an old
reading marked valid.

The first routed grown controller held 35,185 um2 of cells against a budget of 18,000 to 22,000 um2 (flow
bench). The flow mapped for speed with Kogge-Stone adders, and the numerator was a constant multiplier by 6400 on
a 22-bit magnitude. The flow now maps for area with ripple-carry adders, and the numerator is formed in the
quotient and remainder registers by two multiplications by 5, loaded 7 bits up so that the first quotient bit lies
above the register and marks a wide quotient. The division takes 23 cycles from the end of a count to valid. That
left 26,779 um2 with 199 flip-flops, because the timer, the period count, the subtraction of the count from N10,
the magnitude, the product, the division and the rounding each had an adder of their own, and the clock tree took
buf_8 and buf_16 cells. One adder now serves all of them. It sits on the top 24 bits of the quotient and
remainder registers, where the product ends and the partial remainder starts, so that the timer, the product and
the division all read the same bits, and outside the division those registers hold the timer and the period
count. The clock tree is built from buf_2, and the ports, timed against 200 ns budgets, are left unbuffered. The
routed block now holds 22,457 um2 of cells with 171 flip-flops (flow bench,
``signoff sim signoff/pomtic.toml flow --corner tt``, on commit 5a4216a), still 457 um2 over the budget. Moving
the alarm's two comparisons onto the adder, in two more cycles, was tried and added 820 um2 of logic in synthesis,
since the adder's input selection grew more than the comparators it replaced.

The sensor bench with the register port first hung in ngspice at the first read that set a high bit of
read_data, with its Verilog thread waiting and the d_cosim step spinning. The wrapper had one output port of 38
bits, and the Icarus shim of d_cosim walks a port's changed bits down from a 32-bit mask of its top bit, so on a
wider port some changed bits are never reached and the walk never ends. The wrapper now has two output ports of
20 and 18 bits, which d_cosim joins into the deck's one output vector, and the bench runs at tt in 5.8 minutes.

Layout
------

The core is drawn by layout/pomtic_core.py from the kit's PCells. Each entry below was met while drawing it,
and the checks named are those of ``signoff run signoff/pomtic_core.toml --only drc,lvs`` on the block alone
or on the whole core.

A source or drain strip of a w=0.3u device holds less than the 0.09 um2 of Metal1 that rule M1.d asks for. The
transistor helpers lengthen short strips away from the gate contact.

A single via stack leaves Metal2 to Metal4 landings of 0.058 um2, under the 0.144 um2 of rules M2.d and M3.d.
Every stack that ends on a layer with no wire gets square landings of its own.

The kit's PCells draw a device with w under 0.3u with 0.3 um end pads on its active, which moves the gate and
the drain strip. The latch's five w=0.15u devices are placed by a helper that reads the strips and the gate from
the PCell instead of assuming them.

PMOS rows of w=0.3u at a pitch under about 1.2 um broke pSD.b between the rows' own implants. Each PMOS array
has one pSD box over the whole array.

An ntap1 on the corner of a wide n-well left a sliver of the buried layer that the deck generates under wells,
under 1 um wide (NBL.a). Each well runs 1 um past its last tie.

The comparator's tail well first had one tie, and the input pair's far end lay more than 20 um from it (LU.a).
The well has a tie at each end.

The first assembly left the latch's supply and enable open. A Metal3 branch that ended on a Metal4 trunk had no
via where the two crossed, so LVS found the latch's PMOS bodies and its enable gates on nets of their own. Every
branch now ends in a via on its trunk.

The timing node's first vertical run started 0.8 um beside the capacitor's exit stack, which broke the Via3
spacing (V3.b). The run now starts on the exit itself.

The resistor row first tied the two end units to vss by their positions in the row. A role list with one more
unit of R would then have shorted that unit to vss instead of adding it to the string, and LVS, which drops
shorted dummies, could not have seen the slip. Dummies are now found by their role.

The first vss lines beside the timing node's vertical run were drawn as Metal4 paths, and the wiring helper puts
a Metal3 to Metal4 via at each end of a path, which left Metal3 landings under 0.144 um2 (M3.d). Those lines
are now plain Metal4 wires with vias only where the Metal3 shield lines cross them.

With three tail units the comparator's vdd well ended before its third tie, and the far PMOS source lay more
than 20 um from any tie (LU.a). The last tie is now placed from the end of the row, inside the well.

The first model took tu and tl as the time from cap crossing the core's own threshold to the osc edge. Its period
read 1.2 % short of the extracted core at tt and 27 C (18.41 against 18.64 us), and 1.6 % short at 70 C. The
ramp turns some 100 ns after each osc edge while the switches steer, and the core's discharge ramp runs 0.75 %
slower than the converter's copy current over Ceff. The model bench now grows both delays in their own ratio
until the equation gives the core's period at 27 C, and the comparator bench's temperature slope applies to
the part measured to the osc edge alone. No run at 0 or 70 C enters the fit.
