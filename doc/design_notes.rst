..
   ---------------------------------------------------------------------------
   design_notes.rst  design failures met on the way, with cause and fix
   ---------------------------------------------------------------------------

Design notes
============

Each note gives a failure seen in simulation, its cause and the fix, or
states plainly that it is still open. Figures come from the schematic
(xschem netlists with estimated wire loads) unless a note says otherwise.

1 Cost of the whole circuit in ngspice
--------------------------------------

The first run of the convert bench at typical took about 10 s of CPU for each
clock cycle, with the sparse solver, reltol = 1e-4 and a 50 ps step limit, so
the ramp bench alone would have taken over an hour at one corner. Matrix
loading took about 90 % of the time: the circuit holds 1173 PSP transistors,
594 of them in the synthesised encoder, and each Newton iteration evaluates
all of them.

KLU with reltol = 1e-3 cut the cost by a factor of three. Each run below
covers the operating point and the first 10 cycles of the convert bench at
typical, on one thread.

.. list-table::
   :header-rows: 1

   * - Solver, reltol, step limit
     - Newton iterations
     - Time
   * - sparse, 1e-4, 50 ps
     - not recorded
     - 124 s
   * - sparse, 1e-4, none
     - not recorded
     - 110 s
   * - KLU, 1e-4, none
     - 4860
     - 75 s
   * - sparse, 1e-3, none
     - 2402
     - 55 s
   * - KLU, 1e-3, 50 ps
     - 3252
     - 49 s
   * - KLU, 1e-3, none
     - 2399
     - 37 s

Whole benches then took the times below without a step limit, each on one
thread while up to eight other runs shared the machine's eight cores. The
step limit that Section 2 puts back adds about a third.

.. list-table::
   :header-rows: 1

   * - Bench (cycles)
     - tt
     - ss_cold
     - ff_hot
   * - convert (131)
     - 471 to 625 s
     - 488 s
     - 271 to 466 s
   * - ramp (326)
     - 1227 s
     - about 1200 s
     - 985 s
   * - step (103)
     - 523 s
     - 449 s
     - 407 s
   * - startup (100 and 10)
     - 456 s
     - 237 to 363 s
     - 384 s
   * - slice (166), each of 30 samples
     - 26 to 33 s
     - 26 to 33 s
     - 26 to 33 s

One clock cycle of the whole circuit costs about 3.7 s at ss_cold (convert
bench, no step limit). The whole of CI without the step limit, the planted
fault included, took 35 minutes on eight cores and 151 core-minutes. With the step limit the
final CI run took 31 minutes on eight cores and 175 core-minutes for the
sign-off benches, with the planted fault's run still to add (about 10 more
core-minutes at typical), so it stays just under the 200 core-minutes that
the architecture allows.

Cost of the present benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the wall time of each run, on one thread while up to eight
runs shared the machine's eight cores, which is close to its CPU time. The
first column is the CI run of 03:15 (`.ci/run` on a fresh clone), with the
schematic slice in the monitor, second-order Gear and a 100 ps step limit
in every deck. The second is the CI run of 07:03, with the drawn slice in
all fifteen positions (fingers merged), trapezoidal integration and no step
limit in the ramps.

.. list-table::
   :header-rows: 1

   * - Bench (cycles)
     - 03:15, schematic slice, tt / ss_cold / ff_hot
     - 07:03, drawn slice, tt / ss_cold / ff_hot
   * - convert (86)
     - 352 to 366 s
     - 314 / 293 / 290 s
   * - ramp (326)
     - 924 to 1008 s
     - 730 / 754 / 673 s
   * - ramp500 (326 at 2 ns)
     - 725 s at tt
     - 557 s at tt
   * - step (54)
     - 249 to 264 s
     - 199 / 197 / 215 s
   * - startup (100 and 10)
     - 400 to 408 s
     - 376 / 346 / 353 s
   * - power (40)
     - 161 s at tt
     - 146 s at tt
   * - slice (86), 30 samples at tt
     - 495 s in all
     - 406 s in all, 16 s at most
   * - comparator (9)
     - 6 to 8 s
     - 7 to 8 s
   * - slice configuration, slice bench
     - not recorded
     - 12 to 13 s

The noise bench came after both runs. It has no transient and took 14, 17
and 14 s at tt, ss_cold and ff_hot in `signoff sim` on one thread. Writing
the step bench's waveforms for the datasheet plot moved none of its figures.

Against the first cut, the step limit of 100 ps in place of 50 ps, the
shorter levels of the convert and step benches and the cosimulated encoder
in the ramp benches (about 2.6 s a cycle at tt against 3.6 s with the
encoder on transistors) cut the schematic's sign-off benches from about
175 to 102 core-minutes. Any XSPICE instance in a deck makes ngspice take
about 45 % more time points, so the cosimulated encoder saves about 30 %
per cycle rather than half.

The CI run of 03:15 took 1550 s of wall time, and its ngspice runs added up
to about 128 core-minutes with the planted faults. The run of 07:03 took
1259 s of wall time and 104 core-minutes of processor time (`times` in
.ci/run, user and system of every child), the planted faults and the
slice configuration's DRC and LVS of the slice and the column included. Its
longest single run was the ramp at ss_cold, 754 s. On a machine of two
cores the same work takes about 52 minutes.

The CI run of 15:09 adds the model bench at three corners, its fault at
three corners, the logic bench and its fault, and the encoder's flow. It
took 1097 s of wall time and 81.5 core-minutes of processor time on this
machine, against 104 core-minutes for less work at 07:03, because every
bench ran about twice as fast per cycle on this machine (convert 164 to
170 s, ramp 318 / 374 / 326 s, ramp500 314 s, step 108 to 124 s, startup
188 to 208 s, power 77 s). The model bench took 251 / 257 / 238 s at tt,
ss_cold and ff_hot (about 110 s of characterisation and 130 s of the
analog core's ramp), the flow 68 s and the logic bench 10 s. The longest
single run was the ramp at ss_cold at 374 s. On a machine of the speed of
the 07:03 run (1.6 to 2.2 times slower per bench) the same work would take
about 130 to 180 core-minutes, around the 150 aimed at, and up to about
90 minutes on two cores. A second CI run at 15:51 gave the same figures in 1078 s and
80.3 core-minutes, its longest run again the ramp at ss_cold (366 s).

The CI run of 22:05 (`.ci/run` alone on a fresh clone, with the
step_mismatch bench and the longer start-up bench of Sections 21 and 22)
took 2224 s of wall time and 186 core-minutes. Each bench ran about twice
as long as in the CI run of 15:09, on another machine: convert 344 s at tt, ramp 779 / 777 /
716 s, ramp500 647 s, step 237 s at ss_cold, startup 410 / 382 s at tt and
ss_cold, power 158 s, the model bench 495 / 496 / 475 s, each of the ten
step_mismatch samples 118 to 129 s (20.5 core-minutes in all) and each
slice sample about 15 s. The planted faults took 917 s of wall time, most
of it the short foot's model bench at three corners. By these times the
benches come to about 185 core-minutes against the 150 that CI is held
to. The largest shares are the model bench with its fault (about 50), the
ramps (about 50), convert with its fault (about 23) and the step over
mismatch (about 20). The cheaper target for the model fault that the
architecture names, a bench of the model alone with a row of its own,
would take about 25 of them.

The CI run of 01:09 (`.ci/run` alone on a fresh clone, every leaf drawn,
the ladder fault on the taps bench, the ramps at trtol 7) took 1928 s of
wall time and 174 core-minutes. Its benches ran slower than in the run of
22:05 on the same machine (the start-up bench, whose step limit went from
100 to 200 ps, took as long as before), and the three leaf configurations
added about 10 core-minutes, mostly the kit's DRC of every drawn block in
each. The CI run of 02:50, with step_mismatch on the analog core and the
characterisation at 2 mV a cycle, took 1636 s of wall time and 136.6
core-minutes (`times`), under the 150 core-minutes. Its benches took these
times of ngspice: the model bench 22.8 core-minutes (about 210 s of
characterisation and 230 s of the analog core a corner), the ramps 20.8
(410 to 421 s each), start-up 17.7 (327 to 373 s), convert 12.8, step 10.0,
step_mismatch 9.1 (ten samples of about 55 s), the 30 slice samples 7.4,
ramp500 6.5 (389 s), the planted faults 5.7, power 2.3, the flow 1.9, taps
1.6 and the leaves' benches 2.5. The longest single run of ngspice was the
ramp at tt, 421 s. On a machine of two cores the same work would take about
70 minutes. A second run at 03:22, of the same circuits with the layout
scripts' helpers moved to layout/draw.tcl (the same GDS, compared with
KLayout), gave the same figures in 1919 s and 160.7 core-minutes: every
bench took 20 to 30 % longer (ramp at tt 544 s against 421 s). The cost
therefore lies on both sides of the 150 core-minutes on this machine. The
levers left are the DRC of every drawn block in each of the three leaf
configurations (about 10 core-minutes), the bias mirror's fingers unmerged
in its extraction (sixteen devices where six would do, fifteen times over
in the model bench's characterisation), the start-up hold to 400 ns (the
self-bias nodes at ss_cold are within 2 mV of their operating point by
350 ns), and the cosimulated encoder for the benches that do not need the
kit cells' own timing (Section 24).

Trapezoidal integration
~~~~~~~~~~~~~~~~~~~~~~~

With the drawn slice in the monitor, 60 cycles of the ramp at ss_cold (one
thread, no step limit) took 175 s with second-order Gear, which rejected
2062 time points of 7472. Trapezoidal integration took 111 s and rejected
1210 of 5260. The whole ramp at ss_cold then took 634 s against 894 s, and
its thirty threshold transitions agreed within 0.01 mV. The step bench at
the three corners gave the same latencies with both methods and excursions
within 0.05 mV, and the startup bench at ss_cold and ff_hot and the convert
bench at every corner completed. Every configuration now integrates with
trap.

The ramps have no edge on the rail, so they run without the 100 ps step
limit of the other decks. On the schematic at ss_cold that limit had added
13 % to 60 cycles of the ramp (159 s against 141 s).

Time-step tolerance with the cosimulated encoder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ramp benches cost 1.65 times as much per cycle as the analog core alone,
although Icarus runs the encoder. ngspice logs "Reducing trtol to 1 for
xspice 'A' devices": with any XSPICE instance in the circuit it lowers the
truncation-error tolerance of the whole transient from 7 to 1. On 40 cycles
of the ramp at tt, the same deck took 3434 time points and 90 s of analysis
as it stood, 3433 time points with the clock bridge's delay at 50 ps instead
of 1 ps, 1907 time points and 57 s with the XSPICE instances taken out, and
1941 time points and 53 s with `set xtrtol=7`, which keeps the tolerance of
every other bench. The codes of the 40 cycles were the same. The ramps now
set xtrtol = 7. The whole ramp at the three corners (`signoff sim`, three at
once, 00:05) gave threshold errors of 4.19, 6.10 and 3.19 mV against 4.18,
6.09 and 3.18 mV before, in about 420 s at ss_cold against 777 s.

The step_mismatch bench was tried with the cosimulated encoder too. Its DC
sweep for the static offsets comes after the transient, and d_cosim cannot
start the Icarus run a second time ("This VVP simulation has already run
and can not be reused"), which signoff counts as a failed run.

Step over mismatch on the analog core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of 01:09, with every leaf drawn, took 174 core-minutes, 23 of
them the ten samples of step_mismatch on the whole monitor. The row's figure
and the code that the registers take are both set where the latches close,
so the bench now holds the analog core with the encoder's pin loads (a kit
inverter on each latch output, and the Liberty capacitance of the seven
register clock pins on CLKS as a cap_cmim), and the post reads each word
that the latches hold between a falling and the next rising CLKS edge and
takes the code through the encoder's own function (vote of each bit with its
neighbours, one-hot lines, OR of their numbers). On nominal devices it gave
latencies of 4, 4 and 3 cycles at tt, ss_cold and ff_hot, as the step bench
does, and decision margins of 3.80, 2.53 and 4.18 ns (`signoff sim`, 02:38).
Its transient took about 25 s instead of about 100 s, and the DC sweep for
the offsets, with 0.5 mV steps instead of 0.25 mV, about 20 s.

The model bench's characterisation sweeps at 2 mV a cycle instead of 1 mV,
which takes 40 of its 120 cycles off; the sweep lag that the delay fit gives
takes the trips back to their static values as before.

Ladder fault on a short bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted fault of the ladder foot reran the model bench at three corners,
23 core-minutes of the 186 of the CI run of 22:05. The model's taps are
VREF times the designed ratios, so a foot that is not what was designed
shows first as taps away from the model's. The taps bench runs the whole
monitor for six cycles at a held rail, averages each tap over the sixth
cycle, and its post runs the model in Icarus for its own taps at the same
VREF (model/ache_gauge_model_taps.sv). Row model_taps holds the largest
difference to 1 mV at the tap. With the foot's schematic the ladder read
0.53 mV at every corner, at tap 0. The drawn slice unit is 20.1 um wide so
that with its straps it equals the schematic unit, and a capacitance-only
extraction leaves the straps out, so each of the fifteen extracted units
was 0.5 % below the foot's schematic units, which put tap 0 0.54 mV high
(Section 23). The planted fault first labelled one foot unit open in the
schematic and read 11.1 mV. Once the foot was drawn, the fault became a
foot unit drawn 18.1 um wide instead of 20.1 um (narrow_foot), which read
10.9 mV at tt in `signoff sim`. Each run takes about 37 s.

Checks of the drawn blocks and their netlists
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three leaf configurations and the slice's each list every drawn block,
so each ran the kit's DRC of the foot, and the foot took 126 s of the 180 s
of one DRC run. Its fifty straps carried Via1 to Via4 as arrays over their
whole length, 134,000 cuts a layer. Current changes metal only at a contact
row, so the strap's arrays of the slice and the foot now end 2 um past the
contact rows and the folds between the foot's columns carry no vias of
their own. The foot has 17,900 cuts a layer, its DRC takes 28 s, and the
four configurations took 181, 143, 163 and 32 s of processor time against
374, 338, 399 and 37 s (runs of 04:37 and 05:18, each with the others
running). The capacitance-only netlists of the slice and the foot are the
same as before, so every figure of the four configurations stayed the same
to the printed digit. `make ladder-rc` gives the strap of one pitch
0.0849 ohm against 0.0741 ohm (Section 12).

The bias mirror's extraction now has its fingers merged as the slice's,
and both drop the dummies whose four terminals are one net, two in each
slice and two in the mirror, which carry no current or charge. The whole
monitor keeps 575 MOS in the slices and the mirror against 613. With the
deepest-droop hold in the encoder, convert at ss_cold lost its time step at
the same 44.58 ns with and without the dummies and the merge (Section 24),
and the tail row read 7.54, 14.18 and 6.20 % before and after. The change
still moves the solver's steps a little: it put the convert bench at
200 ps onto a lost time step (Section 2).

The start-up bench judges the self-bias nodes 246 ns after the rail reaches
its level instead of 296 ns, and moves the rail 50 ns earlier, which takes
50 ns of 448 ns off each of its three runs. At ss_cold the nodes lie within
about 2 mV of their reference by then (Section 21).

The slice bench sweeps the rail at 1 mV a cycle with no edge, so it runs
without the 100 ps step limit, as the ramps do. One sample took 3774 time
points against 5436, and the same thirty seeds at tt 502 s against 728 s
in all (`signoff sim`, three at once). The sigma read 3.7959 mV against
3.7960 mV, and the largest change of a sample's threshold was 0.50 mV, half
the sweep's step on one half, in one sample.

With these changes and the convert bench back at a 100 ps step limit
(Section 2), the CI run of 07:09 (`.ci/run` alone on a fresh clone) took
1494 s of wall time and 139.0 core-minutes (`times`), every figure as in
the run of 02:50 except start-up, judged 50 ns earlier (settling in 9 ns
at ss_cold against 11 ns, self-bias within 0.52, 2.09 and 0.05 mV), and the
30-seed sigma and the step over mismatch, whose seeds are other draws. Its
benches took these times of ngspice: the model bench 27.0 core-minutes (about 235 s of characterisation and 280 s
of the analog core a corner), the ramps 21.1 (about 420 s each), start-up
19.2, convert 14.8 (about 300 s each against about 270 s at 200 ps in the
run of 06:37), step_mismatch 11.0 (ten samples of about 66 s), step 10.1,
ramp500 8.2 (490 s, the longest single run), the 30 slice samples 5.9,
power 2.3, taps 1.7, the flow 2.7 of wall time on two cores and the planted
faults 6.4 of wall time. The three leaf configurations and the slice's took
about 3 core-minutes in all. A second run at 07:41, of the same circuits
with only documents and a comment changed, gave the same figures in 1680 s
and 153.2 core-minutes: the ramps took 1522 s against 1268 s, convert
1021 s against 885 s, step 718 s against 603 s and the model bench about
the same. The cost therefore still lies on both sides of the 150
core-minutes on this machine. The levers left are small: the model bench's characterisation
(about 235 s a corner, of which the sweep of +-20 mV and the three
overdrive steps of 12 cycles could be shortened), the 101-point sweep of
the step over mismatch, and the hold of the start-up bench, which only
ss_cold needs.

The same circuits ran again at 21:35, as `.ci/run` alone on a fresh clone
with only documents, a comment and the copied signoff/macro.limits.toml
changed. It gave the same figures in 796 s of wall time and
77.1 core-minutes. The step bench at tt took 138 s against about 200 s in
the run of 07:09, so that machine ran about 1.5 times faster. The ramps
took about 250 s each and ramp500 229 s, the longest single run.

Charge tolerance
~~~~~~~~~~~~~~~~

Matrix loading takes 99 % of a whole-circuit run, and the analog core took
48 time points a cycle on 30 cycles at tt (1454 points, 5432 iterations,
57 s). With `chgtol` at 1e-13 instead of ngspice's 1e-14 the same cycles
took 907 points, and the slice configuration's thresholds moved by
0.002 mV at most. The ramps moved by up to 0.06 mV and ran about a third
faster, but the convert bench at ss_cold lost its time step at 72 ns
("trouble with node vpin"), which the default tolerance does not. The
tolerance stays at ngspice's default.

2 Lost time step on the long benches
------------------------------------

The first ramp runs at typical and ff_hot stopped with "timestep too small",
after singular-matrix warnings at DECP of comparator 4. With the decision
made, every device on that node can be off at once, and the PSP models then
give it almost no conductance. Shunting every node with 1 Tohm (rshunt) let
the ramp at typical finish, but the convert bench at ff_hot and the startup
bench at ss_cold still stopped, always with the trouble reported at VPIN, the
monitor's supply pin behind the bench's 0.5 ohm source, which had no
capacitance of its own. The benches now put 10 pF of local decoupling on the
pin, a 5 ps time constant that leaves the 1 ns rail edges as they were, and
both runs completed.

The ramp at ff_hot still stopped at 731 ns, where the falling rail crosses
threshold 13, and with second-order Gear and a 1 Gohm shunt on every node the
ramp and the step bench at typical stopped instead, at 540 ns and 273 ns, as
did the convert bench of the planted fault at 365 ns. The failure moves with
any small change of the run, and an iteration limit of 100 per time point
(itl4) stopped at the same instant, so it is a Newton convergence that only
just fails, not a lack of iterations. On the convert bench that stopped at
365 ns, each of these let the run through on its own: the 0 V ammeter at the
pin replaced by 1 mohm, 100 pF of decoupling instead of 10 pF, vntol = 1e-5,
abstol = 1e-9, and Gear of default order with a 1 Tohm shunt. The sparse
solver stopped earlier, at 269 ns.

With those settings the convert bench at ff_hot stopped at 269 ns again,
the same instant as under the first settings. A run that kept every node
voltage up to the stop showed the cause. About 4 ns after the rail stepped
past threshold 7, comparator 7's output rose slowly through mid-rail while
its latch was holding. The node between the data transistor and the clocked
transistor of the latch's input stack (in_n) floats in that state, with only
its junction capacitance, and it fell from 0.61 V to 0.12 V within a single
306 ps step, where Newton iteration no longer converged. Every failure had
appeared after the 50 ps step limit was taken out of the decks to save time,
and every run that kept it had completed.

The decks limit the step to 50 ps again, which costs about a third more
iterations, and keep the other aids: reltol = 1e-3, vntol = 1e-5,
abstol = 1e-9, Gear of order 2, KLU, rshunt = 1e9, and 100 pF at the pin, a
50 ps time constant behind the 0.5 ohm source that leaves the 1 ns rail
edges as they were. The absolute tolerances are far below the signals that
the benches judge (10 uV against thresholds of 10 mV at the comparator
inputs, 1 nA against bias currents of microamperes), and a 1 Gohm shunt
draws about 1 nA at the rail. With these settings every bench of the
final CI run completed at every corner, the 30 mismatch samples included.
The transmission-gate latch (Section 10) later removed the floating node,
and trapezoidal integration replaced Gear (Section 1).

The convert bench later ran with a 200 ps limit, as the start-up, power and
taps benches do. Once the bias mirror's fingers were merged and the dummies
on one net dropped, which moved no figure of the other benches, the CI run
of 06:37 lost the time step on convert at tt (327 ns) and ss_cold
(248 ns), again at VPIN, while the other decks at 200 ps completed. The bench steps the rail by
20 mV in 1 ns sixteen times, more edges than any other deck at 200 ps, so
it limits the step to 100 ps again, as the step benches do.

3 Slow start of the bias lines
------------------------------

The first startup bench at typical failed its self-bias check. At the end of
the run the self-bias nodes sat up to 175 mV from their values in a run
started from the operating point, and the code only settled 224 ns after the
rail. The bias lines were the cause. VBN carried the gates of fifteen NMOS
tails of 96 um2 each, about 10 pF, and VBP those of fifteen PMOS tails of
40 um2, and both charged from the 10 uA reference alone, so VBN took about
400 ns to reach its final 0.27 V.

The NMOS unit finger is now 2u/0.5u and the PMOS unit 5u/0.5u, with the same
W/L as before, so the tails keep their current and saturation voltage with a
sixteenth and a quarter of the gate area. The startup bench then settled in
120 ns at typical with every self-bias node within 1 mV of its reference.
The tail's drain-source voltage at ss_cold and a 1.02 V rail is 171 to
177 mV over 30 samples (slice bench), against the 80 mV knee.

4 Start-up level off by one code
--------------------------------

The start-up rail ended at 1.19 V instead of 1.21 V at typical, because
(1.2 - 1.01)/0.02 + 0.5 evaluates just below 10 in floating point and floor()
returned 9. A margin of 1e-6 is added before floor().

5 Load on VSENSE
----------------

Each comparator's INP input measures 235 fF at typical, not the 60 fF that
the sense budget assumed, so fifteen of them load VSENSE with about 3.5 pF
instead of 1.5 pF. The NMOS input devices of 40 um2 that the offset budget
asks for are in weak inversion and their gate-to-bulk capacitance is not
bootstrapped by the tail. The divider's time constant is therefore about
1.6 ns at typical and longer at ss_cold. The offset budget and the sense
budget cannot both hold with these input devices. The divider now runs at
1.5 mA with compensation from VDD, which brings VSENSE within its line
(Section 6).

6 Rail step latency
-------------------

The first cut missed its step row at every corner: the registered code was
right only 8 cycles after the step at tt, 9 at ss_cold and 7 at ff_hot,
against 4. At the deadline, 9.5 ns after a step 0.1 ns before a rising edge,
every tap lay 9 to 10 mV below its static value (18 to 19 mV at the rail),
while VSENSE was within 1.1 mV (rail) of its final value at tt and 3.0 mV at
ss_cold.

A run of the analog core alone (divider, bias, ladder, fifteen slices and
the clock buffer, without the encoder) at tt showed the whole ladder dipping
together, FOOT included, by about 11 mV within 1 ns of the step. Current
probes in series with every comparator's INN input gave 152 fC drawn from
the taps in the first 1.5 ns, 39 fC from 1.5 to 3 ns and 14 fC from 3 to
4.5 ns. Every comparator pulls charge, not only those that switch, and the
ones above VSENSE pull the most (14 fC for comparator 14 against 7.5 fC for
comparator 0). The PMOS pair's common source TAILP follows the lower gate,
so it falls with VSENSE by about 70 mV in every comparator whose tap lies
above VSENSE, and the tap-side PMOS, whose n-well sits on TAILP, loses its
gate charge into the tap. The NMOS pair's common source falls by 20 to
40 mV as its current moves from the INP side to the tap side. The first-cut
ladder (200 ohm units, 0.5 pF on every tap and 1 pF on FOOT) then took
15 to 20 ns to put that charge back.

Each attempt below is a whole-circuit run of the step bench (schematic,
encoder as transistors). The excursions are referred to the rail and taken
after the first step down and the first step back up, 4.5 ns after the step
(the budget) and 9.5 ns after it (the deadline).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_cold
     - ff_hot
   * - 1
     - first cut
     - 8 cycles
     - 9 cycles
     - 7 cycles
   * - 2
     - 16.5 ohm ladder units at 0.6 mA with no tap or FOOT capacitor, 1 ohm
       reference with 2.4 pF at VREF, divider at 1.0 mA with 2.3 pF from
       VDD to VSENSE, first-cut comparator and latch
     - 4 cycles
     - 4 cycles
     - 3 cycles
   * - 3
     - divider at 1.5 mA with 2.4 pF, transmission-gate latch, 100 ps step
       limit (schematic, run of 01:58)
     - 4 cycles
     - 4 cycles
     - 3 cycles
   * - 4
     - the drawn slice in all fifteen positions, extracted with
       capacitance only, 6 cycles a level
     - not run
     - 5 cycles
     - not run
   * - 5
     - attempt 4 with VBN decoupled by 2.4 pF instead of 0.5 pF, VBC by
       0.6 pF, and 2.9 pF of compensation for the drawn slices' wiring on
       VSENSE (the two bias capacitors were taken back, see below)
     - 4 cycles
     - 5 cycles
     - 4 cycles
   * - 6
     - attempt 3 with the schematic slice's tap and latch wiring estimated
       at the top level and 6 cycles a level (CI run of 03:15)
     - 4 cycles
     - 4 cycles
     - 3 cycles
   * - 7
     - the drawn slice in all fifteen positions after the changes of
       Section 13 (shorter decision and output wiring, bias lines kept
       from VSENSE, output inverter and latch resized, 2.8 pF of
       compensation), extracted and with fingers merged
     - 4 cycles
     - 4 cycles
     - 4 cycles

Attempts 2 and 3 meet the row at every corner on the schematic. The lines
of attempt 2, from the same runs, are these.

.. list-table::
   :header-rows: 1

   * - Figure
     - Line
     - tt
     - ss_cold
     - ff_hot
   * - VSENSE 4.5 ns after the step down (sense_budget_down_mv)
     - within 1 mV
     - +0.53 mV
     - -0.56 mV
     - -0.03 mV
   * - VSENSE 4.5 ns after the step up (sense_budget_up_mv)
     - within 1 mV
     - -1.42 mV
     - +0.66 mV
     - -1.05 mV
   * - worst tap 4.5 ns after the step down (tap_budget_mv)
     - 0.5 mV
     - 1.11 mV
     - 1.38 mV
     - 0.87 mV
   * - worst tap 9.5 ns after the step down (tap_deadline_mv)
     - none
     - 0.04 mV
     - 0.02 mV
     - 0.06 mV
   * - comparator 1 margin, least VSENSE minus TAP1 (comparator1_margin_mv)
     - above 0
     - not measured
     - 4.97 mV
     - 4.72 mV
   * - VBN excursion (vbn_excursion_mv)
     - none
     - 2.45 mV
     - 2.45 mV
     - 2.49 mV

With 16.5 ohm units the taps recover from the dip in two parts: most of it
within about 1 ns, which is the ladder's own time constant with the
comparator inputs on it, and a tail of about 1.8 ns that follows the
comparators' common sources as they settle. The tail is what the 4.5 ns line
sees. Analog-core runs at tt show the levers on the tail: a ladder at 0.8 mA
brought the worst tap from 1.02 mV to 0.69 mV at 4.5 ns, and a PMOS input
pair of a quarter of the area brought it to 0.62 mV, while a stiffer VBN
filter (1 kohm and 2.4 pF) changed it by only 0.05 mV. The divider residual
changes sign between tt and ss_cold at the same compensation, and between
the step down and the step up, because the comparators' input capacitance
depends on which pair conducts. A larger divider current shrinks both. At 1.5 mA (attempt 3) the residual
4.5 ns after the step came to +0.25 and -0.81 mV at tt, -0.25 and +0.21 mV
at ss_cold and -0.05 and -0.62 mV at ff_hot (down and up, analog core at
each corner), inside the 1 mV line.

The drawn slice costs one cycle at ss_cold. Its extraction adds about
25 fF of wiring to each of DECP and DECN, which carry about 45 fF of
devices, and 8 to 12 fF to the comparator output, the latch input and the
latch's storage node, so comparator 2 switches after the deadline at ss and
-40 C. The through-lines also couple VSENSE into VBN (about 6 fF in each
slice): VBN moved 13.5 mV on the step at ss_cold, against 2.5 mV on the
schematic. A 2.4 pF VBN capacitor brought that to 5.5 mV, and 2.9 pF of
compensation brought VSENSE back to -0.18 and -0.28 mV (rail) 4.5 ns after
the steps at ss_cold, but the latency stayed at 5 cycles. The larger VBN
capacitor (with 0.6 pF on VBC) also held back the self-biased stages at
start-up at ss_cold: 250 ns after the rail reached its level they had not
started, and 300 ns after it they still lay 36 mV from their operating
point, against 14 mV and settled with 0.5 pF and 0.1 pF. VBN and VBC keep
0.5 pF and 0.1 pF.

The extracted slice also made every whole-circuit bench about 1.5 times
as expensive per cycle, and the ramp runs at all three corners were stopped
unfinished after 20 minutes of CPU. Section 13 gives the changes that
brought the drawn slice into the monitor's rows (attempt 7) and their cost.

7 Comparator decision time
--------------------------

The comparator bench (benches/comparator.sp) holds the rail at 1.05 V, the
final rail of the step, drives INP through 460 ohm and INN at 0.53 V
through 150 ohm, and loads the comparator with its latch. INP steps 75 mV
to 1.3 mV below INN, and later back up to 1.3 mV above it, with 1 ns edges.
On the first-cut comparator with the transmission-gate latch it gives the
figures below (schematic, `signoff sim` at each corner). The row
comparator_decision is the project's own and stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - decision, falling and rising input (ns)
     - 8.12 and 6.36
     - 10.77 and 8.02
     - 7.22 and 6.31
   * - offset at the inputs (mV)
     - -0.52
     - -0.40
     - -0.35
   * - INP capacitance at the trip point (fF)
     - 220
     - 222
     - 227
   * - charge into INN on the step down (fC)
     - 6.39
     - 5.45
     - 7.17
   * - self-biased stage at a 1.0 V rail, current (uA)
     - 9.3
     - 2.46
     - 20.0
   * - self-biased stage at a 1.0 V rail, gain
     - 28.1
     - 35.9
     - 22.9
   * - NMOS tail VDS at 1.0 V, inputs at 0.51 V (mV)
     - 250
     - 175
     - 332

The time goes to overload recovery rather than to small-signal gain. The
75 mV step drives DECP and DECN about 0.5 V apart, because the cross-coupled
pair reinforces the swing, and they come back with the preamp's pole
(gain 6.2 at 96 MHz, about 130 fF on each decision node). The self-biased
stage then needs 2 to 3 ns more with 5 to 7 mV at its inputs. Even at 20 mV
of overdrive the comparator needs 3.85 ns and 3.34 ns at ss_cold.

Four attempts are recorded against the 3 ns line. None is taken into the
design.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - first cut
     - 6.8 to 8.9 ns at 1.5 mV, ss_cold
   * - 2
     - about 200 sizings of the same topology (decision device sizes and
       ratio, mirrors, tails, self-biased stage lengths, inverter)
     - 7.0 to 7.9 ns at ss_cold and 4.2 to 7 ns at tt at best. The fastest
       had a preamp gain of 2.9 and a calculated sigma of 2.86 mV at the
       inputs, and was rejected for the sigma row
   * - 3
     - bleed currents into the decision nodes, longer channels in the
       self-biased stage, and a decision circuit turned over (cascodes into
       PMOS diode and cross-coupled loads, PMOS pair through NMOS mirrors)
     - bleeds moved the offset to -1.2 to -2.3 mV. Longer channels did not
       raise the stage's current. The turned-over circuit reached 9.3 ns at
       ss_cold with a calculated sigma of 1.30 mV at the inputs but 12.6 ns
       and -1.5 mV of offset at ff_hot
   * - 4
     - swing clamps on DECP and DECN (followers from VDD on a replica of
       the decision common mode, diodes and devices between the nodes), a
       cross-coupled ratio of 0.75, self-biased stage at L = 0.25 um
     - 6.13, 8.22 and 6.59 ns at tt, ss_cold and ff_hot with offsets within
       0.4 mV, but a calculated sigma of 2.20 mV at the inputs against
       1.92 mV for the first cut by the same method, so not taken. Doubling
       every current (231 uA) still gave 7.85 ns at ss_cold

The input-referred sigma of the first cut, computed from the kit's VT
mismatch (3.9 mV um NMOS, 2.2 mV um PMOS) and each pair's gm at slice 0 at
typical, is 1.83 mV at the inputs (3.66 mV at the rail), close to the
measured 3.65 mV. The decision diodes (1.03 mV), the self-biased NMOS inputs
(0.82 mV) and the cross-coupled pair (0.73 mV) dominate, not the input pairs
(0.56 mV NMOS, 0.35 mV PMOS), so the input devices cannot shrink to cut the
load on VSENSE and the taps. The step row is met in spite of the slow
decision because comparator 2 sees about 5.7 mV of overdrive at the nominal
corners. With the step cut to 1.3 mV either side, so that nothing
overloads, the first cut still needs 4.4, 6.3 and 3.7 ns, and the clamped
design 3.19, 4.91 and 3.35 ns. At ss_cold two things set that floor: the
decision nodes carry about 45 fF each and settle more slowly as the
feedback gain rises, and the self-biased stage runs on about 2.5 uA, so OUTB
creeps toward the inverter's threshold instead of crossing it. Every change
that cut the sigma made the comparator slower, and with this topology, rail
and current the 3 ns line and the 1.3 mV sigma line do not hold together.

8 Encoder netlist for ngspice
-----------------------------

Yosys's write_spice orders cell pins as the Liberty does and leaves out VDD
and VSS, while the kit's SPICE cells put the output first and end on VDD VSS.
python/verilog_to_spice.py reads the pin order from the kit's .subckt lines,
and flow/synth.ys calls it after writing the gate netlist.

9 IBIAS and VBN on one net
--------------------------

A subcircuit cannot put two of its pins on one net, so VBN is taken from the
IBIAS diode through a 10 kohm rppd with 0.5 pF on VBN. The filter also keeps
the tails' kickback off the reference diode.

10 Latch without a floating node
--------------------------------

The dlatch is now a transmission gate from D to the storage node, an
inverter, a weak feedback inverter and a second transmission gate that
closes the loop while CLK is low. Every node is driven in both phases. The
storage node overshoots the rails by up to 0.13 V from clock feedthrough,
and the latch's load on the comparator output adds about 0.3 ns to the
decision at ss_cold.

With this latch the step bench at tt ran through without any step limit
only until 59.3 ns, where it stopped with "timestep too small" at VPIN on
the rail edge back up to 1.20 V. With a 100 ps limit it completed in 214 s
of CPU against 267 s at 50 ps with the first-cut latch, for the same
latency. Every deck with a rail edge now limits the step to 100 ps, and the
ramps and the slice bench run without a limit (Section 1).

11 Inner probes of the drawn slice
----------------------------------

The drawn slice is extracted flat, so its inner nets carry flat names, such
as xcmp_selfbias for the self-bias node of its comparator. signoff renames a
probe written with the schematic's hierarchy (xs0.xcmp.tailn) when the
slice sits directly in the deck, as in the slice bench, but not when it
sits one level further down, inside the monitor. The startup bench's probes
of the fifteen self-bias nodes (xdut.xs0.xcmp.selfbias) therefore found no
vector. The startup bench now probes the flat names
(xdut.xs0.xcmp_selfbias), since the monitor's rows run the drawn slice.

12 Ladder pitch resistance
--------------------------

With units of 16.5 ohm, the metal of one slice pitch is in series with
each unit. The drawn unit is 20.1 um wide against the schematic's 20 um, so
that the unit with its straps to the next slice equals the schematic unit,
which the foot's fifty units also are. `make ladder-rc` extracts columns of
two and three abutted slices with wire resistance and takes their
difference, which is one pitch free of the end pieces. Its run on the slice
as drawn, with the 31.58 um pitch of Section 22 and the strap's vias ending
2 um past the contact rows (Section 1, kit models at typical, run of
05:26), gave the figures below. With vias over the whole strap the run of
21:08 gave a strap of 0.0741 ohm and an error of -0.0079 ohm, and the
32.58 um pitch before it a strap of 0.0754 ohm and an error of -0.0066 ohm.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - drawn unit, 20.1 x 1 um
     - 16.4165 ohm
   * - strap, metal and vias of one pitch
     - 0.0849 ohm
   * - unit with its strap
     - 16.5014 ohm
   * - schematic unit, 20 x 1 um
     - 16.4985 ohm
   * - error of one pitch
     - +0.0029 ohm (+0.02 %)
   * - drawn foot, fifty units with their straps and four folds
     - 824.847 ohm
   * - fifty schematic units
     - 824.925 ohm
   * - worst tap error of the whole ladder, at the rail
     - -0.058 mV (tap 0)

Magic also reports 0.509 ohm for the poly contact cuts, which the strap
figure leaves out because the kit's rppd model already holds its contact
resistance. The capacitance-only extraction that the slice configuration
simulates carries the 20.1 um unit without its strap, so each unit
simulates about 0.08 ohm low there, which raises threshold 0 by about
1 mV at the rail. The contact-cut figure comes from a short parse of the
extracted netlist inside layout/ladder_rc.tcl, which has no test of its
own. Once the foot's folds lost their vias, Magic put part of the fold
metal into the resistors at the contacts of the four units beside the
bottom folds (0.62 ohm a terminal against 0.25 ohm at the others), so the
parse of the foot's own terminals read 26.99 ohm of cuts against 25.47 ohm
and the foot 1.5 ohm lower than drawn. The foot's units have the column's
contact rows, so the foot now takes fifty times the column's cut of one
unit.

13 The drawn slice in the monitor
---------------------------------

The monitor's rows run the drawn slice in all fifteen positions, as Magic
extracts it with capacitance only. The first runs of it (Section 6,
attempts 4 and 5) cost one cycle of latency at ss_cold. A short deck of the
whole circuit, the step bench cut to its first step at ss_cold, showed
where comparator 2 lost the time. Before the step its decision nodes sit
0.58 V apart. They cross about 6 ns after the step and then settle only
about 25 mV apart, so the self-biased stage, on about 2.5 uA there, takes
most of the rest. Removing the extracted capacitance of one group of nets
at a time in that deck gave the cost of each group at the inverter output.

.. list-table::
   :header-rows: 1

   * - Wiring removed from the first drawn slice
     - Capacitance
     - Inverter output earlier by
   * - OUTB, the self-biased stage's output
     - 5.2 fF
     - 1.45 ns
   * - DEC, the inverter output and latch input
     - 4.1 fF
     - 0.65 ns
   * - SELFBIAS, SOURCEP and SOURCEN
     - 13 fF
     - 0.8 ns
   * - DECP and DECN, all of it
     - 50 fF
     - 1.94 ns
   * - DECP to DECN coupling alone
     - 9.5 fF
     - 0.7 ns

The script now draws the self-biased stage with its tails between its two
halves, so that OUTB runs from the output devices straight into the
inverter, and the inverter's output column faces the latch. A link between
the two channels aims where the spans of its net on both sides overlap,
rather than at the middle of their union. Nets of one group of `apart`
never take neighbouring tracks where their spans overlap: the decision
nodes, VSENSE and TAP in one group, VSENSE, TAP and the three bias lines in
the other. The through-lines run VBN, VBP, VBC, VSS, VDD and VSENSE from
the ladder, so VSENSE lies beside VDD only. The table gives the slice's
wiring before and after, from `signoff extract` on each.

.. list-table::
   :header-rows: 1

   * - Net
     - First drawn
     - Now
   * - DECP, DECN
     - 22.8 fF, 27.4 fF
     - 17.6 fF, 17.1 fF
   * - DECP to DECN
     - 9.5 fF
     - 4.0 fF
   * - OUTB
     - 5.2 fF
     - 3.8 fF
   * - VSENSE
     - 34.2 fF
     - 26.8 fF
   * - VSENSE to VBN
     - 6.0 fF
     - 0.09 fF

The step at ss_cold then moved VBN by 6.4 mV instead of 13.5 mV, and the
inverter output crossed mid-rail at 36.33 ns, but the code still came one
cycle late. The latch was the rest of the cause. Its own clock inverters
close the input gate about 0.75 ns after CLKS falls (36.40 ns), near
37.1 ns, and with the first-cut storage
inverter (0.3u and 0.15u) store_b crossed mid-rail only at 37.54 ns, so the
clocked feedback put the old value back. Two changes in the circuit, which
the schematic and the layout both carry, close that.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
     - Result at ss_cold
   * - latch storage inverter 0.6u and 0.3u
     - store_b must turn the feedback before the input gate closes
     - store_b at mid-rail 0.45 ns before the gate closes
   * - output inverter with the NMOS (0.6u) twice the PMOS (0.3u)
     - a rising OUTB (the rail falling through the threshold) switches it
       earlier, at some cost to the rising rail
     - inverter output 0.3 ns earlier

Neither device sits ahead of the decision circuit's gain. The sigma of 30
seeds at typical with the drawn slice is 3.73 mV with both changes and was
4.04 mV on the same seeds without them. Other changes were tried in the
short deck and not taken. A self-biased stage of twice the width was 0.2 ns faster, because
its gates slowed the decision nodes, and tails of two and three times the
width were 1.3 and 3 ns slower. Cross-coupled devices of 0.75u instead of
1u were 0.2 ns faster but raised the 30-seed sigma from 4.04 to 4.37 mV on
the same seeds. A 1 kohm VBN filter or 1.5 pF on VBN gained 0.1 ns each,
and empty tracks beside the decision nodes added 2 um to the pitch for no
gain.

The extracted slices add about 27 fF of wiring each to VSENSE, so the
divider's compensation is now 2.8 pF (43 x 43 um). VSENSE 4.5 ns after the
step down and up then lies at +0.36 and -0.91 mV at tt, -0.48 and +0.86 mV
at ss_cold, and -0.16 and -1.08 mV at ff_hot (runs of 05:46). The step up
at ff_hot misses its 1 mV line by 0.08 mV. More compensation brings it in
only slowly (-1.15 mV at 2.4 pF) and pushes the step up at ss_cold out
(+1.35 mV at 2.9 pF), so a single value cannot meet all six.

Magic writes every finger as a device of its own, 71 in the slice against
38 in the schematic, and every one is a PSP evaluation in each Newton
iteration. python/merge_fingers.py folds parallel fingers (same model,
gate, bulk and size, drain and source in either order) into one device with
m set to their number and their mean junction areas, which gives ngspice
the same currents and charges. The kit's mismatch model scales VT with
1/sqrt(m W L), as for the schematic's multi-finger devices. The Makefile
runs `signoff extract` with `extracted = ""` and merges its netlist, and
both configurations sign off on the merged one. On the step bench at
ss_cold the merged netlist took 208 s against 250 s unmerged and 181 s for
the schematic slice, with the same latencies, VSENSE and taps within
0.04 mV and VBN within 0.5 mV of the unmerged run.

signoff/slice.toml also checks a column of three abutted slices
(layout/column.py, spice/column.spice) with the kit's DRC deck and netgen,
so the joins between slices, where each TAP meets the next TAP_DN, are
checked in CI.

The capacitance-only extraction carries each slice's ladder unit at its
drawn 20.1 um without the strap that makes it the schematic unit
(Section 12), so the fifteen units simulate about 0.5 % low against the
foot's fifty, which raises threshold 0 by about 1 mV at the rail and
threshold 14 by almost nothing. The threshold rows include that error.

14 Model parameters read as zeros
---------------------------------

The first model run switched no comparator at all on the ramp. Icarus 13
compiles a case statement on a string variable but matches nothing at run
time and prints VVP errors without stopping, so every parameter of the file
kept a wrong value (the divider ratio read 0.00015). The model now reads its
parameters through a chain of string comparisons, and the model bench fails
when vvp prints an error or a fatal message, not only on its exit code.

15 Comparator delay on slow sweeps
----------------------------------

The first fit took the delay as delay_fixed + delay_charge / overdrive from
steps of 4, 8 and 16 mV. Taken back to the 1 mV or so of a slow sweep, it
gave a lag of 11 ns at 0.125 mV/ns, and the static hysteresis that remained
after removing that lag came out at -1.1 mV at tt, which no comparator with
positive feedback has. The measured delays fall by about 0.85 ns for each
doubling of the overdrive (5.07, 4.18 and 3.35 ns at tt for comparator 0),
as a regenerative decision does, so the model now uses
delay = delay_fixed + delay_regen ln(1 mV / overdrive). The hysteresis left
after the lag is then -0.2 to +0.1 mV, within the 0.5 mV of the sweep's
resolution at the comparator input.

16 Tap capacitance from one slice
---------------------------------

The first ladder parameters took each tap's capacitance from the recovery of
its own tap in the characterisation cell, where one slice sits on an
otherwise bare ladder. The recovery there is set by the comparator's own
settling rather than by the ladder, and the estimate came to 70 pF for the
line and a time constant of 6.9 ns. The bench now takes the ladder's time
constant from the recovery of TAP_7 in the analog core after its rail step,
0.50 ns at tt, and the line's capacitance from the slowest mode, about
0.4 R C, which gives 5.0 pF.

17 Residual of the divider at ff_hot
------------------------------------

At ff_hot the divider's capacitive step is almost exactly the static ratio
(0.503 against 0.500), and the comparators' kickback on VSENSE then makes
the largest residual a bump of about 1 mV, 1 ns after the edge, rather than
a decay from the edge. The fit that normalised the residual to its value at
the edge found no 1/e crossing and stopped the bench. The time constant is
now taken from the largest excursion after the edge to 1/e of it, which is
the same for a plain decay.

18 Characterisation around a wrong tap
--------------------------------------

The first characterisation swept each comparator +-10 mV at its inputs
around the designed tap. With the planted short foot (tests/faults), tap 0
sits 11 mV low and comparator 0 never switched in the sweep, so the bench
stopped instead of reporting the disagreement that the fault must show. The
bench now finds each tap's voltage from an operating point of the same
cells first and sweeps around it, as a comparator is judged at its own tap.
A transition that lies outside the ramp is reported at the ramp's end as a
bound, with a note, so the fault gives a transition error of 22.2 to
23.8 mV at the three corners against 2.2 to 3.0 mV without it (CI run of
15:09).

19 Brown-out flag reset high
----------------------------

The kit has no flip-flop with an asynchronous set, so Yosys built the flag
that resets high as a reset flip-flop followed by an inverter, and the
cosimulated encoder could no longer take the flag from a register output.
flow/synth.ys now maps that one register onto sg13g2_dfrbp_1 and takes the
flag from its Q_N pin.

20 Floorplan of the encoder
---------------------------

The first flow run at 35 % utilisation stopped in power-grid generation,
because the platform's grid needs a core wider than about 54 um. The
encoder is placed in a fixed die of 105 x 105 um with a core of 70 um.

21 Start-up at 1.01 V, ss_cold
------------------------------

At ss_cold the start-up rail stops at 1.01 V, where the ideal code is
reset's code 0, so the settle figure read 0 ns whether or not a comparator
had started. The bench now judges the self-bias nodes at that level and then
moves the rail to 1.03 V, where code 1 can only come from the comparators,
and times the code from there. The first version judged the self-bias nodes
196 ns after the rail reached 1.01 V, and at ss_cold they still lay 15 to
44 mV above their operating point, the worst in comparator 0 (signoff sim,
extracted slice, run of 19:58). The stages had started but were still
settling, because at 1.0 V, ss and -40 C the self-biased stage runs on about
2.5 uA. The check now comes 296 ns after the rail reaches its level, as
before, where every node lies within 0.11 mV of its reference (run of
20:13), and the rail moved to 1.03 V at 400 ns. Code 1 then holds from the
third rising edge after the move, 11 ns after it. To save time the check
now comes 246 ns after the rail reaches its level and the rail moves at
350 ns (Section 1). Row startup_bias holds every node within 20 mV at every
corner. A node still at its starting 0 V
would miss it by 0.32 to 0.40 V, its operating point at ss_cold.

22 The step over mismatch at ss_cold
------------------------------------

On nominal devices the step row held at every corner, but over mismatch at
ss_cold three of seeds 1 to 10 registered the code one cycle late. The
step_mismatch bench holds the worst-phase step down alone (the step bench's
first 6 cycles, then 21 cycles at 1.05 V) and prints, for each sample, the
decision margin: the time from the last OUTB crossing mid-rail among the
comparators whose state 20 cycles after the step differs from the state
before it, to the falling CLKS edge ahead of register edge 4. A slow sweep
of the held rail after the transient gives the static offsets of
comparators 1 and 2 at their inputs. The row step_mismatch asks for 1.5 ns
on each of ten samples. The step bench prints the same margin for
comparator 2 at every corner, with the times of its events, and on nominal
devices at ss_cold both benches gave 1.595 ns.

On nominal devices at ss_cold the events of comparator 2 after the step are
these (step bench, extracted slice, run of 19:50).

.. list-table::
   :header-rows: 1

   * - Event
     - Time after the step
   * - VSENSE crosses TAP2
     - 1.13 ns
   * - DECP - DECN crosses zero
     - 5.25 ns
   * - OUTB crosses mid-rail
     - 8.91 ns
   * - latch closes (falling CLKS)
     - 10.50 ns

The preamp takes about 4.1 ns to bring the decision nodes back from the
0.5 V that the 75 mV input step drove them apart, and the self-biased stage
about 3.7 ns more, because after the crossing it sees only about 20 mV and
runs on about 2.5 uA a branch. The margin falls by about 0.55 ns for every
mV of comparator 2's offset at its inputs. At ss, -40 C the NMOS current of
a short device falls steeply (1 um wide at 0.46 V of gate voltage: 0.10 uA
at L = 0.13 um, 1.50 uA at 0.25 um, 2.56 uA at 0.35 um and 3.41 uA at
0.7 um), so the current per unit of gate load peaks at L = 0.35 um for the
NMOS and 0.18 um for the PMOS. The self-biased stage's tails sit in triode
(44 and 21 mV across them), so the input devices set its current, and wider
tails only weaken its feedback. The PMOS input pair's tail keeps about 58 mV
at ss_cold and a 1.05 V rail and passes about 11 uA of its 20 uA.

Each attempt below ran the drawn slice, extracted, in all fifteen positions
(signoff sim in working copies, runs of 19:50 to 21:05). The calculated
sigma was stated before each 30-seed run. Decision times are at ss_cold on
nominal devices, and seeds are signoff's fixed seeds 1 to 10.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Decision, margin
     - Seeds 1 to 10, margin
     - Sigma, calculated at the inputs and 30 seeds at the rail
     - Power at tt
   * - present
     - first drawn comparator
     - 8.91 ns, 1.59 ns
     - 0.37 to 2.93 ns, four below 1.5 ns, three one cycle late
     - 1.83 mV, 3.73 mV
     - 4.05 mW
   * - 1
     - self-biased stage: PMOS inputs 3u/0.18u, NMOS inputs 1.4u/0.35u,
       tails 4.2u and 2.1u at 0.35u
     - 7.70 ns, 2.80 ns
     - 0.87 to 3.62 ns, two below 1.5 ns (seeds 5 and 7), both one cycle
       late
     - 1.79 mV, 3.87 mV
     - 4.10 mW
   * - 2
     - decision-node drive: PMOS mirrors 1:2 (2u/0.5u into 4u/0.5u), NMOS
       tail 10u (25 uA), PMOS tail 10u (10 uA), PMOS pair 5u/0.5u
     - 7.94 ns, 2.54 ns
     - 1.83 to 4.23 ns on nine seeds; seed 2 settles on code 1, not allowed
       at 1.049 V, because comparator 1's offset is +4.74 mV at its inputs
     - 1.87 mV, 4.13 mV
     - 4.03 mW
   * - 3
     - attempt 2 with the mirrors at L = 0.4u (1.6u into 3.2u)
     - 7.64 ns, 2.87 ns
     - 2.55 to 4.09 ns, all ten
     - 2.01 mV, 4.97 mV
     - not run
   * - 4
     - attempt 1 with the NMOS input pair at half area (20u/1u) and the
       divider at 1.05 mA (rhigh 80u x 33.6u, 2.0 pF)
     - 7.62 ns, 2.88 ns
     - not run
     - 1.87 mV, not run
     - 3.53 mW

Attempt 1 is taken into the schematic and the layout script. With the
top level's wire loads cut to the links between blocks (the slice's own
tap strap and column runs had been counted twice), the CI run of 21:14
gave 7.66 ns and 2.81 ns on nominal devices, 0.89 to 3.63 ns on the ten
seeds with seeds 5 and 7 short, 4.09 mW and 3.87 mV. It meets the
margin on eight seeds of ten and on nominal devices gains 1.2 ns, with the
VSENSE load and lines unchanged, the slice 1 um shorter (pitch 31.58 um)
and DRC and LVS clean. It misses the 7 ns goal by 0.7 ns. The others were
not taken. Attempt 3 meets the row on every seed, but its 30-seed sigma
sits at the 5 mV limit, because the short mirrors' mismatch outweighs the
gain they add. Attempt 2 changes VSENSE's load through the narrower PMOS
pair, so the 2.8 pF compensation no longer fits: 4.5 ns after the step
VSENSE lay -2.65 and +3.45 mV (down and up) from its final value at
ss_cold, and comparator 1 kept only 1.10 mV. Attempt 4 saves 0.57 mW, but
no compensation meets the VSENSE lines with the half pair. The table gives
the first step down and up, in mV at the rail, 4.5 ns after each step.

.. list-table::
   :header-rows: 1

   * - Divider, compensation
     - tt
     - ss_cold
     - ff_hot
   * - 1.05 mA, 2.0 pF
     - +1.05 / -2.06
     - +0.24 / -0.72
     - +0.30 / -1.67
   * - 1.05 mA, 2.6 pF
     - -0.21 / -0.75
     - -3.20 / +2.82
     - +0.10 / -1.53
   * - 1.25 mA, 2.2 pF
     - +0.60 / -1.60
     - -0.31 / -0.20
     - +0.08 / -1.44
   * - 1.25 mA, 2.5 pF
     - +0.20 / -1.19
     - -1.60 / +1.14
     - +0.03 / -1.42
   * - 1.5 mA, 2.2 pF
     - +0.50 / -1.49
     - +0.12 / -0.70
     - -0.05 / -1.29
   * - 1.5 mA, 2.5 pF
     - +0.28 / -1.27
     - -0.76 / +0.23
     - -0.08 / -1.30

ss_cold wants about 2.0 to 2.2 pF and tt 2.6 pF or more, and the step up at
ff_hot stays at -1.3 to -1.5 mV, worse than the -1.13 mV of the full
pair. Shorter decision devices (diodes 2u/0.5u and cross-coupled pair
1u/0.5u, ratio kept) were slower, 9.22 ns with a margin of 1.28 ns, because
the swing grew. After these attempts step_mismatch stays in signoff/pending
with the figures of attempt 1. Comparator 2's margin now
depends on its offset, so the remaining levers are sigma itself and a
preamp that keeps its gain without short mirrors.

The step_mismatch bench first ran the whole monitor for 27 cycles and a
200-point sweep of the held rail for its offsets, about 115 s a sample at
ss_cold (runs of 19:32). It now runs the analog core with the encoder's pin
loads and a 100-point sweep, about 55 s a sample (Section 1).

With the dummies dropped and the mirror's fingers merged (Section 1), each
device gets other random numbers, and the CI run of 07:09 drew ten other
seeds: margins of 2.38, 2.56, 2.00, -0.24, 3.62, 3.60, 2.16, 1.17, 3.48
and 3.35 ns, latencies of 4, 4, 5, 6, 4, 4, 4, 5, 4 and 4 cycles, and
code 2 on every seed. Seed 3 kept 2.00 ns and still registered one cycle
late, while seed 1 with 2.38 ns did not, so on this draw the mid-rail
crossing of OUTB does not by itself fix the edge that the latch makes at
ss_cold, and 1.5 ns of margin is not enough on every seed. The waveforms
of seed 3 were not examined further.

23 The leaves drawn
-------------------

The divider, the ladder foot and the bias mirror are drawn by one Magic
script each and signed off in configurations of their own. Each row loads
the block with its next stage. The failures on the way were these.

The divider's compensation capacitor first sat at the far end of the
fingers, behind a thin VSENSE line of about 15 ohm. The capacitance-only
extraction met the settling row (0.91 mV at tt), but an extraction with wire
resistance read 1.03 mV, because the comparators' kickback returns to the
capacitor through that line. The capacitor now sits beside the ports, and
both extractions agree (0.92 mV with resistance). Two earlier drawings had
ratio errors of -2.5 mV and +13 mV at the rail, the second from a single
via of about 9 ohm in the VSS feed. The feeds of VDD and VSS are now
balanced, and a resistance extraction solved for the DC ratio outside CI
gives -0.03 mV. A larger capacitor (43.8 um square) moved the worst case
from tt to ss_cold (0.96 mV) and was not kept.

The foot's row first took the plan's line of 0.5 mV at the rail 4.5 ns
after the step. The drawn foot read 1.30, 1.51 and 1.12 mV at tt, ss_cold
and ff_hot, and the foot's schematic in the same bench 1.29, 1.49 and
1.11 mV, so the foot adds at most 0.03 mV and the rest is the tail that
follows the comparators' common sources (Section 6), which the step bench
shows too. The row now judges the taps at 9.5 ns, when the comparators
must hold their decision, against the same 0.5 mV. The foot's VSS first
ended in a bar, whose label lay differently from the column's, and `make
ladder-rc` read the foot 0.87 ohm low. VSS now leaves where the slice has
its TAP_DN. Magic's resistance extraction adds its own contact cuts, about
25.5 ohm over the foot, on top of the heads that the rppd model holds, so
it would simulate the foot about 3 % high. The foot keeps a
capacitance-only extraction, and its resistance stays with `make
ladder-rc`.

The bias mirror's first drawing ran VBP beside VBC and VBN all the way to
the capacitors, and the tail row read 14.7 % at ss_cold against 15 %. The
tracks were reordered so that VBP, which follows the rail, runs apart from
the lines that hold to VSS.

With the drawn foot, the threshold of slice 0 moved about 1 mV further from
1.02 V (slice configuration, 5.17, 6.96 and 3.56 mV against 4.18, 4.96 and
2.57 mV). The slice's drawn unit is 20.1 um wide, so that with its straps
it equals the schematic unit, but a capacitance-only extraction leaves the
straps out, and the schematic foot's units were 0.5 % larger than the
extracted slice units. That put tap 0 0.54 mV high, which hid about 1.1 mV
of slice 0's own offset at the rail. The drawn foot has the slice's unit,
so the taps now keep the designed ratios in simulation (taps bench), and
the threshold rows carry the comparator's offset as it is.

24 Cost of the deepest-droop hold
---------------------------------

The hold was built and run outside the product: DEEPEST[3:0] and
CLEAR in the encoder, the model and the top level, the logic bench with
CLEAR pulses of 1 to 8 cycles and a reset in mid-run (1014 checks, 0
failures), the reset test (0 unknown outputs), the flow (setup slack
+0.086 ns and hold slack +0.081 ns, 0 route violations) and the convert
bench at tt (0 wrong codes). It needs ten more flops (running minimum,
DEEPEST, the first valid code and CLEAR's last value) and a 4-bit compare,
and the synthesised encoder grows from 76 cells and 660 transistors to 111
cells and 1112.

On the whole monitor at ss_cold, convert took 41 % longer per ns of
simulated time over its first 40 ns (2110 iterations and 48 s for 40 ns
against 3137 iterations and 55 s for 64 ns), and then lost its time step at
44.58 ns ("trouble with node vpin"), with trapezoidal integration and with
Gear alike, at the 200 ps step limit that the convert bench then had. With
a 100 ps limit it ran to the end in 442 s. The step
bench, already at 100 ps, completed at ss_cold with the latencies of the
encoder without the hold. By these figures the benches that run the
encoder on transistors (convert, step, start-up, power, taps and the
planted fault on convert) would take about 40 % longer at 200 ps and more
at 100 ps, about 35 core-minutes of CI more, which the 150 core-minutes do
not hold. The hold is therefore not in the encoder. It waits for benches in
which the cost of the kit cells on transistors falls to those that need
their own timing and power.
