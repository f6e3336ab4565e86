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

The figures come from two runs. The extracted column is the CI run of
`signoff run` through `.ci/run` on a fresh clone (RUN_PLACEHOLDER), in which
the drawn slice, extracted by Magic with capacitance only, stands in all
fifteen positions and the other blocks are schematics. The schematic column
is the run of `signoff run signoff/ache_gauge.toml --only spec` of 01:58 on
the same design before the drawn slice was placed, with 0.5 pF on VBN,
0.1 pF on VBC and 2.4 pF of divider compensation (now 2.4, 0.6 and
2.9 pF). All of them run in ngspice 45 on the kit's PSP and resistor models.

RESULTS_TABLE

The threshold error on the ramp is mostly the comparator's delay on a ramp
of 2 mV a cycle, so rising and falling transitions part by the hysteresis
column of the ramp bench. At 1.2 V comparator 9 sits at its threshold, the
worst case for the power figure. The step bench also prints the VSENSE and
tap excursions 4.5 ns and 9.5 ns after the worst-phase steps, comparator 1's
smallest margin and VBN's excursion. Sigma at ss_cold and ff_hot comes from
`make sigma-corners` (schematic slice, 30 seeds): 3.54 mV and 3.84 mV. The
crossings of the ranges are in doc/crossings.rst. The design notes
(doc/design_notes.rst) give the history of every row that was missed.

The bench reference is 0.650 V behind 1 ohm. The ladder draws 0.6 mA from
VREF, so the pin sits 0.6 mV below the source and threshold 14 moves by
1.2 mV at the rail. The IP decouples VREF with 2.4 pF of cap_cmim.

The ramp and ramp500 benches run the encoder as its synthesised gate
netlist in ngspice's d_cosim with Icarus, with bridge delays and input loads
from the kit's typical Liberty. Every other bench runs the encoder as kit
standard cells on transistors.

## 2 Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(ngspice 45, xschem, Yosys, Icarus Verilog, Magic, netgen, KLayout and the
ihp-sg13g2 kit under PDK_ROOT, as the machine provides them). Each installs the Python packages it needs.

| Command | What it does |
|---|---|
| `make convert` | builds the netlists and the encoder, and runs the whole monitor on the convert bench at the typical corner (the main job) |
| `make test` | builds everything, runs the pytest suite of the measurement scripts, then `signoff run` on every configuration in signoff/ |

`bash .ci/run` installs what CI needs, prints signoff/pending and runs
`make test`. Three targets run outside CI and record their results in doc/.

| Target | What it does |
|---|---|
| `make crossings` | comparator, slice and step benches at five crossings of process, supply, temperature and passives, written to doc/crossings.rst |
| `make sigma-corners` | the 30-seed slice run at ss_cold and ff_hot |
| `make ladder-rc` | resistance of one ladder pitch of the drawn column against the schematic unit |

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
| spice/ | slice and top level (ache_gauge) |
| layout/ | Magic script of the slice, its GDS fix-up, ladder extraction and picture |
| rtl/, flow/ | encoder in SystemVerilog and its Yosys script |
| benches/ | ngspice decks of the sign-off rows |
| python/ | measurement scripts, netlist converter, cosimulation view writer and their tests |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | test inputs (cases/) and planted faults (faults/) |
| doc/ | design review, design notes, crossings and the slice layout picture |
