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

RESULTS_TABLE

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
