..
   ---------------------------------------------------------------------------
   datasheet.rst  ache-gauge rail monitor datasheet
   ---------------------------------------------------------------------------

ache-gauge: 4-bit flash monitor of the 1.2 V core rail
======================================================

1 Description
-------------

ache-gauge samples the 1.2 V core rail that supplies it at 250 MS/s and
reports its level in 20 mV steps as a registered 4-bit code, with fifteen
thresholds from 1.02 V to 1.30 V and a brown-out flag below a pin-set code.
A sequencer reads it to see how far column-ADC bursts pull the rail down.
It is built on IHP SG13G2 from sg13_lv devices, rhigh and rppd resistors and
cap_cmim capacitors, and works from 1.0 V to 1.32 V and from -40 C to
105 C.

A rhigh divider, compensated with cap_cmim, halves the rail into VSENSE.
Fifteen full-swing comparators compare VSENSE with the taps of an rppd
ladder fed from VREF. Each comparator has an NMOS and a PMOS input pair in
parallel, a positive-feedback decision circuit, a self-biased differential
gain stage and an inverter. Static D-latches hold the comparators from the
falling clock edge, and a fat-tree encoder with majority-vote bubble
correction registers the code and the flag on the rising edge. A plain
current mirror copies IBIAS into every preamp tail. The block diagram
shows the path from the rail to the outputs.

::

   VDD ─┬──────────────────────────────────────────── supply of every block
        └─[sense_divider]── VSENSE ─────────┬──────────────┐
   VREF ── TAP14 ─[unit]─ TAP13 ... TAP0 ─[unit]─ FOOT ─[ladder_foot]─ VSS
   IBIAS ─[bias_mirror]─ VBN, VBP, VBC ─────┤  slice i     │ x15
   CLK ─[clock buffer]─ CLKS ───────────────┤  comparator  │
                                            │  + dlatch    ├── THERM[i]
                                            └──────────────┘
   THERM[14:0], CLKS, RST_N, BO_CODE[3:0] ─[encoder]─ CODE[3:0], BROWNOUT

Threshold i (0 to 14) lies at 1.02 + 0.02 i V of rail. The ladder has a
foot of 50 rppd units and one unit in each slice, so tap i sits at
VREF (51 + i) / 65 and VSENSE crosses it when the rail crosses threshold i.

The comparator's schematic is shown below as xschem draws it.

.. image:: comparator_schematic.png

2 Pins
------

The macro has the pins below. Logic levels are those of the rail.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - Monitored core rail, 1.0 V to 1.32 V, also the supply of every block
   * - VSS
     - supply
     - Ground
   * - VREF
     - input
     - Reference of 0.650 V for the ladder, decoupled inside by 2.4 pF
   * - IBIAS
     - input
     - Bias current of 10 uA into the pin
   * - CLK
     - input
     - Sampling clock, 250 MHz; the falling edge samples the rail
   * - RST_N
     - input
     - Asynchronous reset, active low, released through two flip-flops
   * - BO_CODE[3:0]
     - input
     - Brown-out code, static; BROWNOUT is asserted while CODE < BO_CODE
   * - CODE[3:0]
     - output
     - Registered code, the number of thresholds below the rail
   * - BROWNOUT
     - output
     - Registered brown-out flag, asserted during reset

3 Operating conditions
----------------------

Every figure of this datasheet holds under the conditions below. The
benches apply them with a real source impedance and real edges.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Quantity
     - Condition
     - Bench
   * - Rail at the VDD pin
     - 1.0 V to 1.32 V
     - source behind 0.5 ohm, 100 pF at the pin, 1 ns edges
   * - Temperature
     - -40 C to 105 C
     -
   * - VREF
     - 0.650 V from a source of 1 ohm or less, 0.6 mA load
     - 0.650 V behind 1 ohm
   * - IBIAS
     - 10 uA
     - current source with 1 Mohm and 1 pF
   * - CLK
     - 250 MHz, driven from a buffer on the rail
     - sg13g2_buf_2 fed by a 50 ps edge
   * - Outputs
     - one standard-cell input each
     - sg13g2_inv_1

The ladder draws 0.6 mA from VREF, so 1 ohm of source resistance moves
threshold 14 by 1.2 mV at the rail, and that drop is part of the threshold
error below.

4 Results
---------

The table gives every row of the sign-off at its three corners: tt (typical,
1.2 V, 27 C), ss_cold (slow, 1.0 V, -40 C, worst-case passives) and ff_hot
(fast, 1.32 V, 105 C, best-case passives). Each figure names its run and
its view. "Extracted" means every analog block drawn (the slice in all
fifteen positions, the divider, the ladder foot and the bias mirror), as
Magic extracts it with capacitance only, under a SPICE top level with
estimated loads on the links between blocks, and the encoder, clock buffer
and bench cells as the kit's standard cells from their SPICE netlists.
"Schematic" means the xschem netlists. "Model" means the real-number model.
"CI" is the run of `.ci/run` on a fresh clone at 07:09, which runs
`signoff run` on every configuration.

.. list-table::
   :header-rows: 1
   :widths: 26 12 24 14 24

   * - Row
     - Limit
     - tt / ss_cold / ff_hot
     - View
     - Run
   * - wrong codes on sixteen held levels
     - 0
     - 0 / 0 / 0
     - extracted
     - CI, convert bench
   * - threshold error, rising and falling
     - 8 mV
     - 4.32 / 5.93 / 3.07 mV
     - extracted
     - CI, ramp bench
   * - code error on the ramp, 250 MS/s
     - 1 LSB
     - 1 / 1 / 1 LSB
     - extracted
     - CI, ramp bench
   * - step 1.20 V to 1.05 V, right code and flag
     - 4 cycles
     - 4 / 4 / 3 cycles
     - extracted
     - CI, step bench
   * - power at 1.2 V, 250 MS/s
     - 4.2 mW
     - 4.09 mW (tt only)
     - extracted
     - CI, power bench
   * - start-up to a steady right code
     - 500 ns
     - 108 / 9 / 32 ns
     - extracted
     - CI, startup bench
   * - threshold sigma, 30 seeds, slice 0
     - 5 mV
     - 3.80 mV (tt only)
     - extracted
     - CI, slice bench
   * - ladder taps against the model's taps
     - 1 mV
     - 0.008 / 0.009 / 0.008 mV
     - model and extracted
     - CI, taps bench
   * - model against transistors, rising ramp
     - 8 mV
     - 0.75 / 2.99 / 2.08 mV
     - model and extracted
     - CI, model bench
   * - logic bench failures, reset unknowns
     - 0
     - 0 and 0
     - RTL and gate netlist
     - CI, logic bench
   * - setup and hold slack, routed encoder
     - 0 ns
     - +0.093 and +0.103 ns
     - routed, slow and fast Liberty
     - CI, flow bench
   * - violations after detailed routing
     - 0
     - 0
     - routed
     - CI, flow bench
   * - comparator decision at 1.3 mV after a 75 mV step
     - 3 ns
     - 6.76 / 8.89 / 6.78 ns
     - schematic
     - CI, comparator bench
   * - self-bias nodes at the end of start-up
     - 20 mV
     - 0.52 / 2.09 / 0.05 mV
     - extracted
     - CI, startup bench
   * - decision margin of the step, 10 seeds
     - 1.5 ns, every seed
     - -0.24 ns worst (ss_cold only)
     - extracted analog core
     - CI, step_mismatch bench
   * - stretch: threshold sigma
     - 3.5 mV
     - 3.80 mV
     - extracted
     - CI, slice bench
   * - stretch: code error at 500 MS/s
     - 1 LSB
     - 1 LSB (tt only) with the encoder in cosimulation, whose gates take
       no time, not met on transistors
     - extracted, encoder in cosimulation
     - CI, ramp500 bench

Every row is met except two rows of the project's own that stand in the
pending list (Section 11), the comparator decision and the decision margin
of the step over mismatch, and the two stretch rows, the threshold sigma
and the code error at 500 MS/s. The ramp500 bench runs the encoder's gate
netlist in Icarus, where the gates take no time, so it leaves out the
encoder's own path delay. On transistors at 500 MS/s the encoder does not
settle within the 1 ns half period when a comparator changes near the
sampling edge, and the code then misses by more than 1 LSB. In one run
outside CI, with the whole circuit on transistors and every analog block
extracted, at tt on the falling ramp with BO_CODE 8, comparator 1's THERM
crossed mid-rail 434 ps after the sampling edge at a rail of 1.0345 V, and
CODE registered 3 where the ideal code is 1. On the rising ramp of that run
one registered BROWNOUT disagreed with its CODE for the same reason.

The threshold sigma at ss_cold and ff_hot is 3.78 mV and 3.85 mV (every
block drawn and extracted, `make sigma-corners`, run of 06:16). Each
30-seed figure is one draw: with the bias mirror drawn and the others
schematic, the CI run of 00:31 read 4.37 mV at tt, because a changed
netlist hands each device other random numbers.

.. image:: threshold_error.png

The threshold error is mostly the comparator's delay on a ramp of 2 mV a
cycle, so the rising transitions lie above nominal and the falling ones
below, apart by about the comparator's lag on both sides.

.. image:: threshold_histogram.png

5 Timing
--------

The falling edge of CLK is the sampling instant. The latches hold from it,
the encoder and the flag compare settle in the low half period, and the
output registers capture on the next rising edge, so CODE and BROWNOUT
change half a period after the sample that they show, on the same edge. At
the slow corner, -40 C and a rail near 1.0 V, BROWNOUT can follow CODE one
cycle later when a comparator changes just before the sampling edge,
because the flag compare then does not settle in the low half period. The
latches and the registers take their clock from one buffer
(sg13g2_buf_4), so the latches open no earlier than the registers sample.

A rail step from 1.20 V to 1.05 V with a 1 ns edge gives the right code and
flag at the fourth rising edge or earlier, counting the output register,
even when the step lands 0.1 ns before a rising edge. The fourth edge then
registers the sample taken 10 ns after the step. The figure shows the step
at tt with the first step down and back up.

.. image:: step_response.png

The comparator that decides last on this step is comparator 2, which keeps
10.8 mV of overdrive (at the rail) at the final 1.049 V. Its decision
margin is the time from its OUTB crossing mid-rail to the falling CLKS edge
that the fourth register edge takes. The table gives its events on nominal
devices, counted from the step (extracted, CI, step bench).

.. list-table::
   :header-rows: 1

   * - Event after the step
     - tt
     - ss_cold
     - ff_hot
   * - VSENSE crosses TAP2
     - 1.40 ns
     - 1.16 ns
     - 1.56 ns
   * - DECP - DECN crosses zero
     - 5.34 ns
     - 5.52 ns
     - 5.22 ns
   * - OUTB crosses mid-rail
     - 6.60 ns
     - 7.93 ns
     - 6.16 ns
   * - latch closes
     - 10.41 ns
     - 10.47 ns
     - 10.35 ns
   * - decision margin
     - 3.81 ns
     - 2.54 ns
     - 4.19 ns

Over mismatch at ss_cold the margin falls as the offsets of comparators 1
and 2 at their inputs go below zero. On ten fixed seeds (analog core with
the encoder's pin loads, CI, step_mismatch bench) it lies between -0.24
and 3.62 ns. The seeds whose comparators have -4.3 and -2.3 mV and -2.6
and -1.4 mV of offset keep -0.24 and 1.17 ns and register the code at the
sixth and fifth edges. A third seed keeps 2.00 ns and still registers at
the fifth edge, so the OUTB crossing alone does not fix the edge that the
latch makes. The latch and the inverter need about 1 ns at ss_cold, so
1.5 ns is the margin that the step_mismatch row asks for. Every seed
settled on code 2, which the 8 mV limit allows. The step over mismatch
runs at ss_cold only, where the comparator is slowest.

After RST_N is released, the encoder needs two rising edges to release its
own reset and a third to register the first sample. CODE reads 0 and
BROWNOUT 1 until then.

The encoder's slack after routing is +0.093 ns for setup, at the slow
Liberty corner (1.08 V, 125 C) with the THERM inputs arriving 0.5 ns after
the falling edge, and +0.103 ns for hold, at the fast corner (1.32 V,
-40 C), with a 5 % derate on both (CI, flow bench). The SDC states both edges for THERM,
because new latch data can arrive just after the rising edge at which the
registers capture. The rail goes down to 1.0 V, below the slow Liberty
corner. No bench places a comparator change just before a sampling edge
there, and such a change can delay BROWNOUT by one cycle.

6 Power
-------

The monitor takes 4.09 mW at tt, 1.2 V and 250 MS/s, with the divider, the
bias mirror, the ladder's draw from VREF and the logic included (extracted,
CI, power bench). At 1.2 V comparator 9 sits at its threshold, the worst
case for the comparators' current. The split by block in the table below
comes from the power_blocks bench (extracted slice with the leaves on their
schematics, `signoff sim` at tt, run of 21:17, part of `make estimates`,
not run again since the leaves were drawn; the power row moved from 4.09
to 4.086 mW with them), which meters the analog core and the
encoder apart and runs a second divider and a second bias mirror alone on
the same rail. The bias line counts the 10 uA of IBIAS as drawn from the
rail, as the power row does.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt
   * - sense divider, 1.5 mA
     - 1.785 mW
   * - fifteen slices (comparators and latches) and the clock buffer
     - 1.829 mW
   * - ladder, 0.6 mA from VREF
     - 0.394 mW
   * - bias mirror and IBIAS
     - 0.042 mW
   * - encoder and output registers
     - 0.034 mW
   * - sum
     - 4.084 mW

The sum agrees with the power row's 4.09 mW within 0.01 mW, the second
divider and bias mirror lowering the rail behind its 0.5 ohm source a
little. The divider takes 44 % of the
power, and its current can fall only with the capacitance on VSENSE (design
notes, Section 22).

7 Noise
-------

ngspice has no periodic noise analysis and its devices make no noise in
transient, so the comparator's input-referred noise is an estimate. The
noise bench runs .noise on the comparator schematic at its trip point, with
the divider, bias mirror and ladder of the monitor around it, for
comparator 0 at 1.02 V and comparator 14 at 1.30 V. The output is the
preamp's difference DECP - DECN, and the noise is integrated from 1 kHz to
pi/2 times the preamp's -3 dB frequency. The kit's rhigh and rppd models
make thermal and flicker noise in ngspice, and their share is listed. The
figures come from `make estimates` (run of 21:54, with the leaves on their
schematics, before they were drawn), which runs the noise bench at each
corner with `signoff sim`, on the comparator schematic without latch or
wire loads. `signoff run` leaves the bench out, because no row reads it.

.. list-table::
   :header-rows: 1

   * - Estimate (rms)
     - tt
     - ss_cold
     - ff_hot
   * - comparator 0 at 1.02 V, at its inputs
     - 148 uV
     - 123 uV
     - 173 uV
   * - of which divider (rhigh) and ladder (rppd)
     - 19 and 19 uV
     - 18 and 17 uV
     - 17 and 21 uV
   * - comparator 14 at 1.30 V, at its inputs
     - 181 uV
     - 169 uV
     - 198 uV
   * - worst, referred to the rail
     - 363 uV
     - 338 uV
     - 395 uV

The noise adds less than 0.03 mV to the threshold sigma when both are
summed as squares.

8 Changes from the 0.18 um, 1.8 V technique
-------------------------------------------

The full-swing flash comparator comes from 0.18 um at 1.8 V, where both
input pairs have headroom over the whole input range. At 1.2 V on SG13G2
three things were changed.

The sense common mode is half the rail, so VSENSE runs from 0.51 V to
0.65 V over the fifteen thresholds. An NMOS of L = 0.5 um has a threshold
of about 0.38 V at ss and -40 C, so at 0.51 V and a 1.0 V rail little is
left for the NMOS tail, which is sized for an 80 mV knee. At 1.0 V, ss and
-40 C, with both inputs at 0.51 V, the tail keeps 175 mV across it
(schematic, CI, comparator bench). The plan expected the PMOS pair to be off at
the low end. The pairs bench, with both inputs at half the rail, shows that
it still conducts there with less current, so the NMOS pair carries most of
the decision at a low rail and both pairs share it at a high one. The
NMOS pair is cascoded from a VSS-referred bias, and the n-well of the PMOS
pair is tied to its own common source, so that a rail step does not couple
into the taps.

The table gives the tail currents of the pairs bench (schematic comparator,
`make estimates` at each corner, run of 21:54).

.. list-table::
   :header-rows: 1

   * - Tail current, inputs at half the rail
     - tt
     - ss_cold
     - ff_hot
   * - NMOS pair at 1.0 V
     - 26.4 uA
     - 22.2 uA
     - 30.8 uA
   * - PMOS pair at 1.0 V
     - 17.8 uA
     - 10.2 uA
     - 23.1 uA
   * - NMOS pair at 1.2 V
     - 28.4 uA
     - 24.3 uA
     - 32.6 uA
   * - PMOS pair at 1.2 V
     - 22.7 uA
     - 18.9 uA
     - 26.2 uA

The self-biased stage loses most at a low rail, because its NMOS and PMOS
thresholds nearly add up to the rail. At ss and -40 C the current of a
short NMOS falls steeply with its length, so each input device takes the
length of most current per unit of gate load there, 0.35 um for the NMOS
and 0.18 um for the PMOS. At 1.0 V, ss and -40 C the stage runs on 2.35 uA
at its trip point against 10.2 uA at tt and 21.3 uA at ff_hot, with a
small-signal gain of 30.1 from the decision nodes to its output against
23.7 and 20.0 (schematic, CI, comparator bench, which biases the stage at
its trip point with a 1.0 V rail at every corner). The lower current costs
speed, not gain, and the comparator's decision time at ss_cold is the
longest of the three corners (Section 11).

The ladder is a low-impedance rppd line of 16.5 ohm units at 0.6 mA, with
no tap capacitors, because the kickback of fifteen comparators on a rail
step must settle within 4.5 ns.

9 Layout
--------

Every analog block is drawn, each by one Magic Tcl script, and simulated
from Magic's extraction with capacitance only. The slice (comparator, ladder
unit and latch) measures 94.7 x 31.6 um, and fifteen slices abut into a
column of 473.7 um with the ladder running straight through. The input pairs
are in common centroid with dummies, and the mirror and decision pairs are
interdigitated. The leaves sit below the column, in the floorplan that the
table gives, in the slice's x with y = 0 at the bottom of slice 0.

.. list-table::
   :header-rows: 1
   :widths: 16 18 30 36

   * - Block
     - Size
     - Place
     - Matching
   * - slice column
     - 94.7 x 473.7 um
     - x 0 to 95, y 0 to 473.7
     - input pairs in common centroid, mirror and decision pairs
       interdigitated
   * - ladder_foot
     - 104.9 x 325.8 um
     - x -84.1 to 20.8, y -325.8 to 0
     - fifty units drawn as the slice's unit and strap, in five columns of
       ten at the slice pitch; column 0 continues the slice's ladder strap
   * - bias_mirror
     - 59.5 x 21.3 um
     - x 22.3 to 81.8, y -21.3 to 0
     - MB1 with MB2 and MB3 with MB4 as the tails' unit fingers, A B B A
       between dummies, decoupling beside them; VBN, VBP, VBC, VSS and VDD
       rise on Metal4 into the column's through-lines
   * - sense_divider
     - 279.7 x 44.7 um
     - x 25.8 to 305.5, y -66.0 to -21.3
     - each half as four rhigh fingers of 20 x 23.5 um, A B B A A B B A
       between shorted dummies, compensation capacitor beside the ports;
       VSS, VDD and VSENSE rise through the mirror's height

Each unit's strap to the next unit is Metal1 to Metal5 the width of the
unit, with its via arrays only within 2 um of the contact rows, in the
slice and the foot alike.

The foot and the mirror abut the column, so the top level keeps estimated
wire loads only for VSENSE through the mirror's height (21 um, 2 fF), IBIAS
across the divider on Metal5 (45 um, 5 fF) and the links to the clock buffer
and the encoder, which are the kit's cells and not drawn here. Each block
passes the kit's KLayout DRC and netgen LVS in its own configuration, and
the slice also as a column of three. Every row of the monitor runs the four
drawn blocks extracted. The floorplan of the column with its leaves
(layout/core_floorplan.py, the source of the picture below) passed the
kit's three KLayout decks with 0 errors in one run outside CI (06:13), so
the joins of the foot, the mirror and the divider with the column are clean
as placed. It has no LVS of its own: the top level stays SPICE.

`make ladder-rc` extracts the resistance of one ladder pitch and of the
drawn foot with Magic, outside CI. The run of 05:26, with the straps' vias
ending 2 um past the contact rows, gave a unit with its strap of
16.5014 ohm against 16.4985 ohm for the schematic unit, a drawn foot of
824.847 ohm against 824.925 ohm for fifty schematic units, and a worst tap
error of the whole ladder of -0.058 mV at the rail, at tap 0.

.. image:: slice_layout.png

.. image:: core_layout.png

10 Model
--------

model/ache_gauge_model.sv is a real-number model of the monitor. VSENSE
follows the rail through the divider's capacitive step and residual, each
tap is VREF times its designed ratio plus the decaying kickback of every
comparator transition, comparator i switches when VSENSE - TAP[i] passes its
offset and half its hysteresis, after a regenerative delay
delay_fixed + delay_regen ln(1 mV / overdrive), and the latches and the
project's own encoder follow. The model bench characterises every
parameter at the corner, runs the model and the analog core on the same
rising ramp, and prints the largest difference of the fifteen transitions.
It agrees with the extracted core within 0.75, 2.99 and 2.08 mV at tt,
ss_cold and ff_hot (CI, model bench), against 8 mV. The transitions of
both are read on the ramp's 2 mV samples, so each carries up to 1 mV of
that resolution. The model's taps are VREF times the designed ratios, and
the taps bench holds the transistors' ladder to them within 1 mV at the tap
(0.008 / 0.009 / 0.008 mV at tt, ss_cold and ff_hot, CI, extracted). The planted narrow
foot, whose units are drawn 18.1 um wide instead of 20.1 um, reads
10.94 mV there, which is how a ladder that is not what was designed
shows.

Records too long for the transistor benches use the model, with the
parameters of the model bench at each corner (`make model-records`, run of
06:05, every block drawn and extracted). On a ramp of 0.2 mV a cycle both
ways, every threshold lies within 3.5 mV of nominal at every corner, and
the code is within 1 LSB. On a train of 72 column-ADC droops below 1.21 V,
1 to 8 LSB deep and 2 to 10 cycles long with 1 ns edges, the deepest
registered code equals the ideal code of the droop's bottom for every
droop at every corner. The run of 21:41, before the leaves were drawn, read
the droop 8 LSB deep and 2 cycles long at ss_cold 1 LSB short, whose bottom
at 1.05 V lasts about as long as comparator 2 needs to decide there.
doc/model_records.rst holds the tables (model, `python/model_records.py`,
the script of `make model-records`). These records come from the model
alone and were not run on transistors.

11 Open items
-------------

Two rows of the project's own are not met. The comparator decides in
6.76 ns at tt, 8.89 ns at ss_cold and 6.78 ns at ff_hot, after a 75 mV
input step, to 1.3 mV of overdrive, against 3 ns (schematic, CI,
comparator bench). The step row is met with that comparator on nominal
devices, so the decision line of the timing budget is borrowed from its
margin. Over mismatch at ss_cold two seeds of ten keep -0.24 and 1.17 ns
of decision margin against 1.5 ns and register the code two and one cycles
late, and a third registers one cycle late with 2.00 ns, though every seed
settles on the right code (Section 5). The attempts on both are recorded
in the design notes, Sections 7 and 22.

The deepest-droop hold (DEEPEST[3:0] and CLEAR) is not in the macro. Run
outside it, the hold passed the logic bench, the reset test and the flow,
but its ten flops and compare take the encoder from 660 to 1112
transistors, and the convert bench at ss_cold then ran 41 % longer per ns
and lost its time step at the 200 ps step limit that it then had. The
benches that run the encoder on transistors would add about 35
core-minutes to CI, beyond its 150 (design notes, Section 24).

The whole macro is not drawn. Each analog block is drawn and signed off
alone, and the top level stays SPICE with estimated wire loads between the
blocks (Section 9).

Both stretch rows are missed, the threshold sigma at 3.80 mV against
3.5 mV and the code error at 500 MS/s with the encoder on transistors
(Section 4).
