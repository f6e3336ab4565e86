# ache-gauge

ache-gauge is a 4-bit flash monitor of the 1.2 V core rail of an image-sensor
readout chip, on IHP SG13G2 with sg13_lv devices only. It samples the rail
that supplies it at 250 MS/s and reports the level in 20 mV steps, with
fifteen thresholds from 1.02 V to 1.30 V, as a registered code and a
brown-out flag below a pin-set code. It works from 1.0 V to 1.32 V and from
-40 C to 105 C.

A rhigh divider halves the rail. Fifteen full-swing comparators, each an NMOS
pair and a PMOS pair in parallel followed by a positive-feedback decision
circuit, a self-biased gain stage and an inverter, compare the half rail with
the taps of an rppd reference ladder. Static D-latches hold the comparators
from the falling clock edge, and a fat-tree encoder registers the code and
the flag on the rising edge.

```
VDD ─┬──────────────────────────────────────────── supply of every block
     └─[sense_divider]── VSENSE ─────────┬──────────────┐
VREF ── TAP14 ─[unit]─ TAP13 ... TAP0 ─[unit]─ FOOT ─[ladder_foot]─ VSS
IBIAS ─[bias_mirror]─ VBN, VBP, VBC ─────┤  slice i     │ x15
CLK ─[clock buffer]─ CLKS ───────────────┤  comparator  │
                                         │  + dlatch    ├── THERM[i]
                                         └──────────────┘
THERM[14:0], CLKS, RST_N, BO_CODE[3:0] ─[encoder]─ CODE[3:0], BROWNOUT
```

The macro has the pins below. Logic levels are those of the rail.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | Monitored core rail, 1.0 V to 1.32 V, also the supply of every block |
| VSS | supply | Ground |
| VREF | input | Reference of 0.650 V for the ladder, decoupled inside by 2.4 pF |
| IBIAS | input | Bias current of 10 uA into the pin |
| CLK | input | Sampling clock, 250 MHz, whose falling edge samples the rail |
| RST_N | input | Asynchronous reset, active low, released through two flip-flops |
| BO_CODE[3:0] | input | Brown-out code, static |
| CODE[3:0] | output | Registered code, the number of thresholds below the rail |
| BROWNOUT | output | Registered brown-out flag, asserted while CODE < BO_CODE and during reset |

doc/datasheet.rst is the monitor's datasheet: pins, operating conditions,
results at every corner, timing, power, the noise estimate, the layout and
the model.

## 1 Results

Every analog block of the monitor is drawn: the slice (comparator, ladder
unit and latch) in all fifteen positions, the sense divider, the ladder
foot and the bias mirror. The monitor's rows run each of them as Magic
extracts it with capacitance only (the slice with the fingers of each device
merged), under a SPICE top level whose estimated wire loads are only the
links between blocks that the floorplan gives (datasheet, Section 9). The
synthesised encoder, the clock buffer and the benches' reset buffer, tie
cells and output loads are the kit's standard cells, simulated from the
kit's SPICE netlists in ngspice 45 on the kit's PSP and resistor models.
signoff therefore reports the whole-circuit rows as met on the schematic:
those cells are the kit's own and are listed without a layout, and they are
the only schematic parts of those runs. The comparator bench runs the
comparator and latch schematics on their own, because the drawn cell is the
whole slice. The figures come from the CI run of `.ci/run` on a fresh clone
at 07:09 (extracted blocks, kit cells from their netlists).

The rows of signoff/ache_gauge.toml read as follows, at tt, ss_cold and
ff_hot. The last four rows are the project's own. The column "Analog
blocks" says how the bench holds them: "extracted" is every block drawn and
extracted, with the kit's standard cells from their netlists.

| Row | Limit | tt / ss_cold / ff_hot | Bench | Analog blocks | Status |
|---|---|---|---|---|---|
| function_typical | 0 wrong codes | 0 | convert | extracted | met |
| function_corners | 0 wrong codes | 0 / 0 / 0 | convert | extracted | met |
| threshold_error | 8 mV | 4.32 / 5.93 / 3.07 mV | ramp | extracted | met |
| ramp_code_error | 1 LSB | 1 / 1 / 1 LSB | ramp | extracted | met |
| step_latency | 4 cycles | 4 / 4 / 3 | step | extracted | met |
| power | 4.2 mW | 4.09 mW (tt) | power | extracted | met |
| startup | 500 ns | 108 / 9 / 32 ns | startup | extracted | met |
| threshold_sigma | 5 mV | 3.80 mV (tt, 30 seeds) | slice | extracted | met |
| threshold_sigma_stretch | 3.5 mV (stretch) | 3.80 mV | slice | extracted | not met |
| rate_500 | 1 LSB (stretch) | 1 LSB (tt) with the encoder in cosimulation, whose gates take no time | ramp500 | extracted | not met |
| model_agreement | 8 mV | 0.75 / 2.99 / 2.08 mV | model | extracted, against the model | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic | none (RTL and gates) | met |
| setup_slack, hold_slack, route_violations | 0 ns, 0 ns, 0 | +0.093 ns, +0.103 ns, 0 | flow | none (routed encoder) | met |
| model_taps | 1 mV | 0.008 / 0.009 / 0.008 mV | taps | extracted, against the model | met |
| startup_bias | 20 mV | 0.52 / 2.09 / 0.05 mV | startup | extracted | met |
| step_mismatch | at least 1.5 ns, every sample | -0.24 ns (ss_cold, worst of 10 seeds) | step_mismatch | extracted analog core | not met |
| comparator_decision | 3 ns | 6.76 / 8.89 / 6.78 ns | comparator | comparator and latch schematics | not met |

The deepest-droop hold, DEEPEST[3:0] with a CLEAR for the sequencer, is not
in the macro and stands in signoff/pending. Built and run outside it, the
hold passed the logic bench, the reset test and the flow, but took the
encoder from 660 to 1112 transistors, and the benches that run the encoder
on transistors would add about 35 core-minutes to CI (design notes,
Section 24).

The whole macro is not drawn yet and stands in signoff/pending as well.
Every analog block is drawn and signed off alone, and the monitor's top
level is SPICE with estimated wire loads between the blocks. The locked
signoff/macro.limits.toml, with the macro's kind, kit and corners, has no
configuration that includes it yet.

The flow bench places and routes the encoder through the kit's stock
OpenROAD flow with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners and a 5 % derate, and the slacks are the worst of both
corners after extraction (setup at the slow corner, hold at the fast one).
The model bench characterises the fifteen comparators, the divider and the
ladder at each corner and compares the real-number model with the analog
core, drawn slice included, on the rising ramp (model/, doc/datasheet.rst,
Section 10). The logic bench, the reset test and the flow have no analog
corner and run once.

The start-up bench brings the rail from 0 V to the code centre nearest vdd
in 100 ns (1.21, 1.01 and 1.31 V) and judges every self-bias node against a
run from the operating point 246 ns later (row startup_bias). At ss_cold
the ideal code at 1.01 V is reset's code 0, so the rail then moves to
1.03 V and the code is timed from there, and at tt and ff_hot it is timed
from the rail first reaching its level.

The step_mismatch bench holds the worst-phase step down alone, over ten
fixed mismatch seeds at ss_cold, on the analog core with the encoder's pin
loads. Its row judges the decision margin, the time from the last comparator
whose state the step changes crossing mid-rail at OUTB to the falling CLKS
edge that register edge 4 takes. The post reads the code that the registers
take from the latch outputs, through the encoder's function, and fails a
sample whose code 20 cycles after the step is outside the 8 mV limit. On
nominal devices it gives latencies of 4, 4 and 3 cycles at tt, ss_cold and
ff_hot, as the step bench does. Every sample settled on code 2. The table
gives each seed.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| decision margin (ns) | 2.38 | 2.56 | 2.00 | -0.24 | 3.62 | 3.60 | 2.16 | 1.17 | 3.48 | 3.35 |
| latency (cycles) | 4 | 4 | 5 | 6 | 4 | 4 | 4 | 5 | 4 | 4 |
| comparator 1 offset at its inputs (mV) | +1.24 | -1.89 | -2.54 | -4.27 | -2.16 | -3.33 | -1.86 | -2.64 | +0.92 | +1.52 |
| comparator 2 offset at its inputs (mV) | -0.57 | +0.16 | -2.04 | -2.32 | +1.97 | +1.84 | -1.49 | -1.43 | +0.68 | +0.31 |

Seeds 4 and 8, with offsets of -4.27 and -2.32 mV and of -2.64 and
-1.43 mV on comparators 1 and 2, miss the 1.5 ns and register the code two
and one cycles late. Seed 3 keeps
2.00 ns and still registers one cycle late, so on this draw 1.5 ns of
margin does not by itself give the fourth edge. Every seed settles on the
code that the 8 mV limit allows. The row stays in signoff/pending after
four recorded attempts (design notes, Section 22). The seeds are other
draws than in the CI run of 02:50 (-34.5 to 3.78 ns, three seeds short),
because dropping the dummies and merging the mirror's fingers hands each
device other random numbers.

The CI run caught the four planted faults: crossed_taps by function_typical
(4 wrong codes), narrow_foot, the foot's units drawn 18.1 um wide, by
model_taps (10.94 mV at every corner), brownout_compare by logic_bench
(161 failures) and shorted_unit by the slice's LVS. It took 1494 s of wall
time and 139.0 core-minutes of processor time (`times` in .ci/run, on 8
cores, alone on the machine), against the 150 core-minutes that CI is held
to. Its longest single run of ngspice was ramp500 at tt, 490 s. A second
run at 07:41, of the same circuits with only documents and a comment
changed, gave the same figures in 1680 s and 153.2 core-minutes, the ramps
20 % and convert 15 % slower. Two runs of the circuits before the cost
changes of design notes Section 1 had likewise taken 136.6 and 160.7
core-minutes. The machine's speed moves the cost by 10 to 20 % from run to
run, so it lies on both sides of the 150 core-minutes, and the cap is not
met with margin. Design notes, Section 1, gives the cost of each bench. On
a machine of two cores the work takes 70 to 80 minutes.

The step, step_mismatch and startup benches probe the slice's inner nets
under the extracted slice's flat names, so they run on the drawn slice only.

The step bench's lines, referred to the rail, with every block extracted in
the same CI run, are these. The events are those of comparator 2 after the
first step down, on nominal devices, counted from the step.

| Figure | Line | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VSENSE 4.5 ns after the step down, from its final value | within 1 mV | +0.42 mV | -0.37 mV | -0.16 mV |
| VSENSE 4.5 ns after the step up | within 1 mV | -1.16 mV | +0.55 mV | -1.16 mV |
| worst tap 4.5 ns after the step down | 0.5 mV | 1.31 mV | 1.53 mV | 1.20 mV |
| worst tap 9.5 ns after the step down | | 0.26 mV | 0.32 mV | 0.14 mV |
| comparator 1 margin at its inputs | above 0 | 4.73 mV | 4.84 mV | 4.49 mV |
| VBN excursion | | 7.06 mV | 6.83 mV | 7.37 mV |
| VSENSE crosses TAP2 | | 1.40 ns | 1.16 ns | 1.56 ns |
| DECP - DECN crosses zero | | 5.34 ns | 5.52 ns | 5.22 ns |
| OUTB crosses mid-rail | 7 ns at ss_cold (goal) | 6.60 ns | 7.93 ns | 6.16 ns |
| latch closes (falling CLKS) | | 10.41 ns | 10.47 ns | 10.35 ns |
| decision margin (decision_margin_ns) | | 3.81 ns | 2.54 ns | 4.19 ns |

With the drawn leaves, thresholds 1 and 2 sit about 1 mV lower at the rail
(design notes, Section 23), so comparator 1 keeps about 0.6 mV more margin
and comparator 2 about 0.3 ns less. VSENSE misses its line after the step
up at tt and ff_hot by 0.16 mV, and no single compensation meets all six
cases (design notes, Sections 13 and 22). The taps miss their 0.5 mV line 4.5 ns after the step,
which the step row absorbs. Their recovery has a tail of about 1.8 ns from
the comparators' common sources (design notes, Section 6).

The noise bench gives an estimate of the comparator's input-referred noise,
because ngspice has no periodic noise analysis and its devices make no noise
in transient. It runs .noise on the comparator schematic at its trip point,
with the divider, bias mirror and ladder of the monitor around it and all
fifteen comparators on the taps, once for comparator 0 with the rail at
1.02 V and once for comparator 14 at 1.30 V, at every corner. The output is
the preamp's difference DECP - DECN, where the diode loads outweigh the
cross-coupled pair, so the trip point is stable. The noise is integrated
from 1 kHz to pi/2 times the preamp's -3 dB frequency from an .ac run of the
same deck. The bench turns KLU off with `.option sparse`, because ngspice
refuses .noise under KLU. The kit's rhigh and rppd models make both thermal
and flicker noise in ngspice, and the table gives their share. The figures
come from `make estimates` (run of 21:54, with the leaves on their schematics,
before they were drawn), because `signoff run` leaves out
benches whose figures no row reads.

| Figure (rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator 0 at 1.02 V, input noise | 148 uV | 123 uV | 173 uV |
| of which divider (rhigh) | 18.6 uV | 17.7 uV | 17.3 uV |
| of which ladder (rppd) | 19.4 uV | 17.0 uV | 20.6 uV |
| comparator 14 at 1.30 V, input noise | 181 uV | 169 uV | 198 uV |
| of which divider (rhigh) | 18.7 uV | 17.3 uV | 19.2 uV |
| of which ladder (rppd) | 1.2 uV | 1.2 uV | 1.2 uV |
| noise bandwidth, comparator 0 / 14 | 137 / 157 MHz | 123 / 151 MHz | 131 / 173 MHz |
| worst, referred to the rail | 363 uV | 338 uV | 395 uV |

The comparator's own devices make nearly all of it. The self-biased stage
adds little: with the output taken at OUTB, at that stage's own trip point
0.5 mV away, a separate run of the deck at tt with the earlier self-biased
stage gave 161 uV against 155 uV in the same band. Tap 0 sits 51 units
above VSS and 14 below VREF, so its ladder noise is far above that of tap
14 at the VREF pin. Referred to the rail, the noise adds less than 0.03 mV
to the threshold sigma of 3.80 mV when both are summed as squares, and the
1.3 mV of overdrive in the comparator bench is six to seven times the input
noise.

Each drawn block is signed off on its own in a configuration of kind
analog, with the kit's KLayout DRC, netgen LVS, Magic's extraction with
capacitance only and one row that loads the block with its next stage. The
slice's row runs slice 0 with the drawn divider, bias mirror and foot. The
rows of the leaves are the project's own, each chosen so that the drawn
block's capacitance moves it. The CI run of 07:09 gave the figures
below.

| Configuration | DRC, LVS | Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| slice.toml | 0 errors, match (slice and column of three) | threshold_error of slice 0 | 8 mV | 5.17 mV | 6.96 mV | 3.56 mV | met, SIGNOFF PASS |
| sense_divider.toml | 0 errors, match | sense_settling: VSENSE 4.5 ns after the rail steps down and up, worse direction, at the rail, analog core as load | 1 mV | 0.92 mV | 0.57 mV | 0.82 mV | met, SIGNOFF PASS |
| ladder_foot.toml | 0 errors, match | tap_deadline: worst tap, FOOT first, 9.5 ns after the step down, at the rail, fifteen slices above | 0.5 mV | 0.26 mV | 0.35 mV | 0.13 mV | met, SIGNOFF PASS |
| bias_mirror.toml | 0 errors, match | tail_kick: worst tail current from 1 to 9.5 ns after a 150 mV rail step, against its settled value, fifteen comparators' tails, pairs and cascodes as load | 15 % | 7.5 % | 14.2 % | 6.2 % | met, SIGNOFF PASS |

The slice measures 94.7 x 31.6 um, and fifteen abut into a column of
473.7 um with the ladder running straight through. The foot's fifty units
are the slice's own unit and strap, in five columns of ten below the
column's ladder, and the mirror and the divider sit below the column's
through-lines. doc/slice_layout.png shows the slice and doc/core_layout.png
the column with the leaves, a floorplan that passed the kit's three DRC
decks with 0 errors in one run outside CI. The foot's row at 4.5 ns after the step, the
plan's line of 0.5 mV, reads about 1.3 mV with the drawn foot or its
schematic alike, the tail of the comparators' common sources that the step
bench also shows, so the row judges the taps at 9.5 ns, when the
comparators must hold their decision. The divider's row meets its line in
the analog core alone, while the whole circuit's step bench, with the
encoder, reads VSENSE up to 0.15 mV further out after the step up (below).
`make ladder-rc` (run of 05:26) gives the drawn foot 0.08 ohm below fifty
schematic units and a worst tap error of the whole ladder of -0.058 mV at
the rail.

The threshold error on the ramp is mostly the comparator's delay on a ramp
of 2 mV a cycle, so rising and falling transitions part by the hysteresis
that the ramp bench prints. At 1.2 V comparator 9 sits at its threshold,
the worst case for the power figure. Sigma at ss_cold and ff_hot comes
from `make sigma-corners` (every block drawn and extracted, 30 seeds, run
of 06:16): 3.78 mV and 3.85 mV. The crossings of the ranges are in
doc/crossings.rst (run of 06:20, every block drawn), and the history of
every missed row in doc/design_notes.rst.

The bench reference is 0.650 V behind 1 ohm. The ladder draws 0.6 mA from
VREF, so the pin sits 0.6 mV below the source and threshold 14 moves by
1.2 mV at the rail. The IP decouples VREF with 2.4 pF of cap_cmim.

The ramp and ramp500 benches run the encoder as its synthesised gate
netlist in ngspice's d_cosim with Icarus, with bridge delays and input loads
from the kit's typical Liberty at the encoder's inputs and registers only.
Inside Icarus the gates take no time, so these benches leave out the
encoder's own path delay. On transistors at 500 MS/s the encoder does not
settle within the 1 ns half period when a comparator changes near the
sampling edge, and the code then misses by more than 1 LSB (datasheet,
Section 4). Both benches keep ngspice's truncation tolerance at 7
(`set xtrtol=7`), which any XSPICE instance would otherwise lower to 1 for
the whole circuit. The step_mismatch bench runs the analog core with the
encoder's pin loads and reads the registered code from the latch outputs
through the encoder's own function. Every other whole-circuit bench runs the
encoder as kit standard cells on transistors.

The encoder holds CODE at 0 and BROWNOUT high while RST_N is low. RST_N is
released through two flops, so the first valid code leaves the third rising
edge after RST_N rises. The logic bench runs the RTL inside the real-number
model with ideal parameters in Icarus, and its reset test runs the RTL and
the synthesised gate netlist side by side from unknown state and inputs.

## 2 Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(ngspice 45, xschem, Yosys, Icarus Verilog, Magic, netgen, KLayout and the
ihp-sg13g2 kit under PDK_ROOT, OpenROAD and its flow scripts under
FLOW_HOME, as the machine provides them). Each installs the Python packages it needs.

| Command | What it does |
|---|---|
| `make convert` | builds the netlists and the encoder, and runs the whole monitor on the convert bench at the typical corner (the main job) |
| `make test` | builds everything, runs the pytest suite of the measurement scripts, then `signoff run` on every configuration in signoff/ |

`bash .ci/run` installs what CI needs, prints signoff/pending and runs
`make test`. `make flow` runs the encoder's OpenROAD flow as the flow bench
does, with its results under build/flow. Six targets run outside CI and
record their results in doc/ or in this file.

| Target | What it does |
|---|---|
| `make crossings` | comparator, slice and step benches at five crossings of process, supply, temperature and passives, written to doc/crossings.rst |
| `make sigma-corners` | the 30-seed slice run at ss_cold and ff_hot |
| `make ladder-rc` | resistance of one ladder pitch of the drawn column and of the drawn foot against the schematic units, and the tap error of the whole ladder |
| `make model-records` | the model bench at each corner, then the model alone on a fine ramp both ways and on a train of column-ADC droops, written to doc/model_records.rst |
| `make estimates` | the noise estimate and the input pairs' tail currents at each corner, and the power of each block at tt, which no row reads and `signoff run` leaves out |
| `make plots` | the PNGs of doc/ (comparator schematic, threshold error, step response, threshold histogram, slice and core layout) from the runs of `signoff run`, or from the folders given in RAMP_RUNS, STEP_RUN and SLICE_RUNS |

## 3 Sign-off

The project needs the `signoff` command, which this kind of machine provides.
It runs the benches at the corners of the limits files in signoff/, checks
the drawn slice, divider, ladder foot and bias mirror with the kit's DRC
deck, netgen and Magic, holds each figure to the specification and prints a
verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, the list of
rows not met and parts not built yet, each with its reason.

## 4 Repository

The sources are arranged as follows.

| Folder | Content |
|---|---|
| xschem/ | leaf cells: comparator, dlatch, sense_divider, ladder_foot, bias_mirror |
| spice/ | slice, column of three and top level (ache_gauge) |
| layout/ | Magic scripts of the slice, the sense divider, the ladder foot and the bias mirror with their shared drawing helpers, their GDS fix-up, the column of three, ladder extraction, the floorplan of the column with its leaves and the pictures |
| rtl/, flow/ | encoder in SystemVerilog, its Yosys script, and its OpenROAD configuration and constraints |
| model/ | real-number model, its ramp testbench, the encoder's self-checking bench, its reset test and their run script |
| benches/ | ngspice decks of the sign-off rows |
| python/ | measurement scripts, model bench and records, flow report reader, plots, netlist converter, finger merger, cosimulation view writer and their tests |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | test inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet, design review, design notes, crossings, model records, the layout pictures and the plots of `make plots` |
