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

doc/datasheet.rst is the monitor's datasheet: pins, operating conditions,
results at every corner, timing, power, the noise estimate, the layout and
the model.

## 1 Results

The monitor's rows run the drawn slice (comparator, ladder unit and latch)
in all fifteen positions, as Magic extracts it with capacitance only and
with the fingers of each device merged. The divider, bias mirror, ladder
foot and top level are SPICE and xschem netlists with estimated wire
loads, and the synthesised encoder runs as kit standard cells, in ngspice 45
on the kit's PSP and resistor models. The figures under "Extracted slice"
come from the CI run of `.ci/run` on a fresh clone of 15:09. Those under
"Schematic slice" come from `make schematic-rows` (run of 06:18), which
runs the same benches on the slice's xschem schematic, without the slice's
wiring. That run predates the encoder's two-flop reset release, which the
extracted column includes.

The rows of signoff/ache_gauge.toml read as follows, at tt, ss_cold and
ff_hot. The last row is the project's own.

| Row | Limit | Extracted slice | Schematic slice | Bench | Status |
|---|---|---|---|---|---|
| function_typical | 0 wrong codes | 0 of 70 | 0 of 70 | convert | met |
| function_corners | 0 wrong codes | 0 / 0 / 0 of 70 | 0 / 0 / 0 | convert | met |
| threshold_error | 8 mV | 4.23 / 5.83 / 4.91 mV | 4.23 / 3.99 / 3.02 mV | ramp | met |
| ramp_code_error | 1 LSB | 1 / 1 / 1 LSB | 1 / 1 / 1 LSB | ramp | met |
| step_latency | 4 cycles | 4 / 4 / 4 | 3 / 4 / 3 | step | met |
| power | 4.2 mW | 4.05 mW | 3.89 mW | power | met |
| startup | 500 ns | 108 / 0 / 36 ns | not run | startup | met |
| threshold_sigma | 5 mV | 3.73 mV | 3.65 mV | slice, 30 seeds | met |
| threshold_sigma_stretch | 3.5 mV (stretch) | 3.73 mV | 3.65 mV | slice, 30 seeds | not met |
| rate_500 | 1 LSB (stretch) | 1 LSB | 1 LSB | ramp500 | met |
| model_agreement | 8 mV | 2.74 / 2.96 / 2.23 mV | | model | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | logic | met |
| setup_slack, hold_slack, route_violations | 0 ns, 0 ns, 0 | +0.093 ns, +0.103 ns, 0 | | flow | met |
| comparator_decision | 3 ns | 7.44 / 9.68 / 7.28 ns (schematic comparator) | | comparator | not met |

The flow bench places and routes the encoder through the kit's stock
OpenROAD flow with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners and a 5 % derate, and the slacks are the worst of both
corners after extraction (setup at the slow corner, hold at the fast one).
The model bench characterises the fifteen comparators, the divider and the
ladder at each corner and compares the real-number model with the analog
core, drawn slice included, on the rising ramp (model/, doc/datasheet.rst,
Section 10). The logic bench, the reset test and the flow have no analog
corner and run once.

The CI run took 1097 s of wall time and 81.5 core-minutes of processor time
(`times` in .ci/run, on 8 cores), with four planted faults caught
(crossed_taps by function_typical, short_foot by model_agreement at 22.2
to 23.8 mV, brownout_compare by logic_bench with 161 failures, shorted_unit
by the slice's LVS). Its longest single run was the ramp at ss_cold, at
374 s. A second CI run at 15:51, after the model bench and the records
came to share one model runner and the datasheet was written, gave the
same figures in 1078 s and 80.3 core-minutes.

signoff reports these rows as met on the schematic, because the divider,
bias mirror, ladder foot and top level have no layout of their own. The
startup bench probes the self-bias nodes under the extracted slice's flat
names, so it runs on the drawn slice only. The comparator bench runs the
comparator and latch schematics.

The step bench's lines, referred to the rail, with the extracted slice in
the same CI run, are these.

| Figure | Line | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VSENSE 4.5 ns after the step down, from its final value | within 1 mV | +0.35 mV | -0.48 mV | -0.20 mV |
| VSENSE 4.5 ns after the step up | within 1 mV | -0.94 mV | +0.86 mV | -1.13 mV |
| worst tap 4.5 ns after the step down | 0.5 mV | 1.28 mV | 1.53 mV | 1.15 mV |
| worst tap 9.5 ns after the step down | | 0.28 mV | 0.36 mV | 0.15 mV |
| comparator 1 margin at its inputs | above 0 | 4.24 mV | 4.00 mV | 4.00 mV |
| VBN excursion | | 6.71 mV | 6.51 mV | 6.99 mV |

VSENSE misses its line after the step up at ff_hot by 0.13 mV, and no single compensation meets all six cases (design notes,
Section 13). The taps miss their 0.5 mV line 4.5 ns after the step, which
the step row absorbs. Their recovery has a tail of about 1.8 ns from the
comparators' common sources (design notes, Section 6).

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
come from `make estimates` (run of 15:40), because `signoff run` leaves out
benches whose figures no row reads.

| Figure (rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator 0 at 1.02 V, input noise | 155 uV | 135 uV | 185 uV |
| of which divider (rhigh) | 19.2 uV | 18.5 uV | 18.2 uV |
| of which ladder (rppd) | 20.3 uV | 18.5 uV | 21.9 uV |
| comparator 14 at 1.30 V, input noise | 186 uV | 173 uV | 207 uV |
| of which divider (rhigh) | 19.0 uV | 17.4 uV | 19.8 uV |
| of which ladder (rppd) | 1.3 uV | 1.2 uV | 1.3 uV |
| noise bandwidth, comparator 0 / 14 | 148 / 163 MHz | 147 / 156 MHz | 147 / 183 MHz |
| worst, referred to the rail | 371 uV | 346 uV | 415 uV |

The comparator's own devices make nearly all of it. The self-biased stage
adds little: with the output taken at OUTB, at that stage's own trip point
0.5 mV away, a separate run of the deck at tt gave 161 uV against 155 uV in
the same band. Tap 0 sits 51 units
above VSS and 14 below VREF, so its ladder noise is far above that of tap
14 at the VREF pin. Referred to the rail, the noise adds less than 0.03 mV
to the threshold sigma of 3.73 mV when both are summed as squares, and the
1.3 mV of overdrive in the comparator bench is six to seven times the input
noise.

The slice is drawn by layout/slice.tcl and signed off on its own in
signoff/slice.toml, whose threshold bench runs the extracted slice with the
schematic divider, bias mirror and ladder. The CI run of 15:09 gave the
figures below.

| Check or row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| DRC, kit's KLayout deck, slice and column of three | 0 errors | 0 and 0 | | | passed |
| LVS, netgen, slice and column of three | match | match and match | | | passed |
| threshold_error of slice 0 (extracted slice) | 8 mV | 4.17 mV | 4.96 mV | 2.57 mV | met, pending as not wholly extracted |
| layout fault shorted_unit | caught | caught by LVS | | | passed |

The slice measures 95.0 x 32.6 um, and fifteen abut into a column of
488.7 um with the ladder running straight through. A column of three
slices, built by layout/column.py, takes the same DRC and LVS, so the joins
are checked too. doc/slice_layout.png shows the slice.

The threshold error on the ramp is mostly the comparator's delay on a ramp
of 2 mV a cycle, so rising and falling transitions part by the hysteresis
that the ramp bench prints. At 1.2 V comparator 9 sits at its threshold,
the worst case for the power figure. Sigma at ss_cold and ff_hot comes
from `make sigma-corners` (extracted slice, 30 seeds, run of 06:12):
3.65 mV and 3.80 mV. The crossings of the ranges are in doc/crossings.rst,
and the history of every missed row in doc/design_notes.rst.

The bench reference is 0.650 V behind 1 ohm. The ladder draws 0.6 mA from
VREF, so the pin sits 0.6 mV below the source and threshold 14 moves by
1.2 mV at the rail. The IP decouples VREF with 2.4 pF of cap_cmim.

The ramp and ramp500 benches run the encoder as its synthesised gate
netlist in ngspice's d_cosim with Icarus, with bridge delays and input loads
from the kit's typical Liberty. Every other bench runs the encoder as kit
standard cells on transistors.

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
does, with its results under build/flow. Seven targets run outside CI and
record their results in doc/ or in this file.

| Target | What it does |
|---|---|
| `make crossings` | comparator, slice and step benches at five crossings of process, supply, temperature and passives, written to doc/crossings.rst |
| `make sigma-corners` | the 30-seed slice run at ss_cold and ff_hot |
| `make schematic-rows` | the monitor's benches on the slice's schematic, for the results table |
| `make ladder-rc` | resistance of one ladder pitch of the drawn column against the schematic unit |
| `make model-records` | the model bench at each corner, then the model alone on a fine ramp both ways and on a train of column-ADC droops, written to doc/model_records.rst |
| `make estimates` | the noise estimate and the input pairs' tail currents at each corner, which no row reads and `signoff run` leaves out |
| `make plots` | the PNGs of doc/ (comparator schematic, threshold error, step response, threshold histogram) from the runs of `signoff run`, or from the folders given in RAMP_RUNS, STEP_RUN and SLICE_RUNS |

## 3 Sign-off

The project needs the `signoff` command, which this kind of machine provides.
It runs the benches at the corners of signoff/ache_gauge.limits.toml and
signoff/slice.limits.toml, checks the drawn slice with the kit's DRC deck,
netgen and Magic, holds each figure to the specification and prints a
verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, the list of
rows not met and parts not built yet, each with its reason.

## 4 Repository

The sources are arranged as follows.

| Folder | Content |
|---|---|
| xschem/ | leaf cells: comparator, dlatch, sense_divider, ladder_foot, bias_mirror |
| spice/ | slice, column of three and top level (ache_gauge) |
| layout/ | Magic script of the slice, its GDS fix-up, the column of three, ladder extraction and picture |
| rtl/, flow/ | encoder in SystemVerilog, its Yosys script, and its OpenROAD configuration and constraints |
| model/ | real-number model, its ramp testbench, the encoder's self-checking bench, its reset test and their run script |
| benches/ | ngspice decks of the sign-off rows |
| python/ | measurement scripts, model bench and records, flow report reader, plots, netlist converter, finger merger, cosimulation view writer and their tests |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | test inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet, design review, design notes, crossings, model records, the slice layout picture and the plots of `make plots` |
