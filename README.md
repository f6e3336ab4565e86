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

## 1 Results

Every figure below comes from the schematic: the xschem netlists of the leaf
cells, the SPICE levels above them with estimated wire loads, and the
synthesised encoder as kit standard cells, all in ngspice 45 on the kit's PSP
and resistor models. All of them come from one run of `signoff run
signoff/ache_gauge.toml` through `.ci/run` on a fresh clone, at the corner
named in each column. Nothing has been drawn or extracted yet.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| function_typical | 0 wrong codes | 0 of 115 | | | convert | met |
| function_corners | 0 wrong codes | 0 of 115 | 0 of 115 | 0 of 115 | convert | met |
| threshold_error | 8 mV | 5.9 mV | 7.6 mV | 6.2 mV | ramp | met |
| ramp_code_error | 1 LSB | 1 LSB | 1 LSB | 1 LSB | ramp | met |
| step_latency | 4 cycles | 8 | 9 | 7 | step | not met |
| power | 4.2 mW | 2.51 mW | | | power | met |
| startup | 500 ns | 120 ns | 4 ns | 28 ns | startup | met |
| threshold_sigma | 5 mV | 3.65 mV | | | slice, 30 seeds | met |
| threshold_sigma_stretch | 3.5 mV (stretch) | 3.65 mV | | | slice, 30 seeds | not met |
| rate_500 | 1 LSB (stretch) | 1 LSB | | | ramp500 | met |
| model_agreement | 8 mV | | | | model | not built |
| logic_bench, logic_reset | 0 | | | | logic | not built |
| setup_slack, hold_slack, route_violations | 0 ns, 0 | | | | flow | not built |

The threshold error is mostly the comparator's delay on a ramp of 2 mV a
cycle: rising transitions read about 2 mV late and falling ones 2 to 8 mV
late, so the hysteresis that the ramp shows (8 mV at tt, 12 mV at ss_cold)
is delay, not a property of the decision circuit. The startup bench also
checks that every comparator's self-bias node ends within 20 mV of its value
in a run started from the operating point, and the worst case was 0.023 mV.
At 1.2 V comparator 9 sits at its threshold, which is the worst case for the
power figure. The step bench also prints the excursions at the deadline,
9.5 ns after the worst-phase step: VSENSE lies 1.1 mV (tt), 3.1 mV (ss_cold) and 0.6 mV (ff_hot) from its final value
at the rail, and the taps up to 18.1, 19.3 and 17.9 mV. CI judges the sigma rows at tt
only. Earlier `signoff sim` runs of the slice bench at ss_cold and ff_hot,
30 seeds each under the solver settings before the 50 ps step limit, gave
3.59 mV and 3.80 mV.
The causes of the step miss are in doc/design_notes.rst, Section 6.

## 2 Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(ngspice 45, xschem, Yosys and the ihp-sg13g2 kit under PDK_ROOT, as the
machine provides them). Each installs the Python packages it needs.

| Command | What it does |
|---|---|
| `make convert` | builds the netlists and the encoder, and runs the whole monitor on the convert bench at the typical corner (the main job) |
| `make test` | builds everything, runs the pytest suite of the measurement scripts, then `signoff run` on every configuration in signoff/ |

`bash .ci/run` installs what CI needs, prints signoff/pending and runs
`make test`.

## 3 Sign-off

The project needs the `signoff` command, which this kind of machine provides.
It runs the benches at the corners of signoff/ache_gauge.limits.toml, holds
each figure to the specification and prints a verdict as its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending, the list of rows not met and parts not built yet,
each with its reason.

## 4 Repository

The sources are arranged as follows.

| Folder | Content |
|---|---|
| xschem/ | leaf cells: comparator, dlatch, sense_divider, ladder_foot, bias_mirror |
| spice/ | slice and top level (ache_gauge) |
| rtl/, flow/ | encoder in SystemVerilog and its Yosys script |
| benches/ | ngspice decks of the sign-off rows |
| python/ | measurement scripts, netlist converter and their tests |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | test inputs (cases/) and planted faults (faults/) |
| doc/ | design review and design notes |
