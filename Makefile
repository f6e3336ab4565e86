# ------------------------------------------------------------------------------
# Makefile  netlists, logic and checks of ache-gauge
# ------------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
PYTHON   ?= python3
SIGNOFF  ?= signoff
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS    := comparator dlatch sense_divider ladder_foot bias_mirror
NETLISTS := $(CELLS:%=build/xschem/%.spice)
ENCODER  := build/rtl/ache_gauge_encoder.spice
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl cosim deps convert test pytest signoff clean

all: netlists rtl

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem wants ~/.xschem, and an empty HOME has none.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# ------------------------------------------------------------------------------
# Encoder, synthesised to kit cells
# ------------------------------------------------------------------------------
COSIM      := build/rtl/ache_gauge_encoder_cosim
CELL_MODEL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

rtl: $(ENCODER) cosim

$(ENCODER): rtl/ache_gauge_encoder.sv flow/synth.ys python/verilog_to_spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -s flow/synth.ys

# ------------------------------------------------------------------------------
# Cosimulated encoder for the ramp benches
# ------------------------------------------------------------------------------
# ngspice lowers the case of sim_args, so the deck names the compiled wrapper
# under $ROOT and signoff links it into each run folder.
cosim: $(COSIM).spice $(COSIM).vvp

$(COSIM).spice $(COSIM).v &: $(ENCODER) python/encoder_cosim.py python/liberty.py python/verilog_to_spice.py
	$(PYTHON) python/encoder_cosim.py build/rtl/ache_gauge_encoder.v \
	  --spice $(COSIM).spice --verilog $(COSIM).v --vvp '$$ROOT/$(COSIM).vvp'

# Icarus says sorry for each edge path with ifnone in the kit's models, and
# ignores those specify blocks, so its messages go to a log.
$(COSIM).vvp: $(COSIM).v $(ENCODER)
	iverilog -g2012 -s ache_gauge_encoder_cosim -o $@ $(COSIM).v build/rtl/ache_gauge_encoder.v \
	  $(CELL_MODEL)/sg13g2_stdcell.v $(CELL_MODEL)/sg13g2_udp.v 2> $(COSIM).log \
	  || { cat $(COSIM).log; exit 1; }

# ------------------------------------------------------------------------------
# Encoder through the stock OpenROAD flow
# ------------------------------------------------------------------------------
# The flow bench runs the same script under signoff.
.PHONY: flow

flow:
	bash flow/run.sh

# ------------------------------------------------------------------------------
# Set-up, main job and tests
# ------------------------------------------------------------------------------
deps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

convert: deps all
	$(SIGNOFF) sim signoff/ache_gauge.toml convert --corner tt

pytest: deps
	$(PYTHON) -m pytest -q python/tests

signoff: deps all
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------
CROSSINGS := ss_cold_bcs,ff_hot_low,ff_cold_wcs,tt_wcs,tt_bcs

.PHONY: crossings sigma-corners

crossings: deps all
	$(SIGNOFF) sim benches/crossings.toml comparator slice step -j 4 --out build/crossings \
	    || test -s build/crossings/spec/values.csv
	{ cat doc/crossings.head; \
	  $(PYTHON) python/crossings_table.py build/crossings/spec/values.csv --crossings $(CROSSINGS) \
	    --limit comparator_decision:max:3 --limit slice_threshold_error:max:8 \
	    --limit step_latency:max:4; } > doc/crossings.rst

sigma-corners: deps all
	$(SIGNOFF) sim signoff/ache_gauge.toml slice --corner ss_cold,ff_hot --samples 30 -j 4 --out build/sigma_corners


# ------------------------------------------------------------------------------
# Slice layout
# ------------------------------------------------------------------------------
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUTPY ?= $(or $(PYTHON_EXE),python3)
LAYOUT    := build/layout/slice.gds build/layout/slice_lvs.spice \
             build/layout/column.gds build/layout/column_lvs.spice
LEAVES    := build/layout/ladder_foot.gds build/layout/bias_mirror.gds \
             build/layout/sense_divider.gds

.PHONY: layout ladder-rc
all: layout

layout: $(LAYOUT) $(LEAVES)

build/layout/slice.gds: layout/slice.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/slice.tcl slice_magic.gds > magic.log 2>&1
	@grep -a "slice size" $(@D)/magic.log
	$(KLAYOUTPY) layout/extblock.py $(@D)/slice_magic.gds $@

# ------------------------------------------------------------------------------
# Leaves below the column
# ------------------------------------------------------------------------------
# The foot's fifty units as the slice's unit and strap, the bias mirror under
# the column's through-lines and the sense divider below the mirror
$(LEAVES): build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p $(@D)/$*
	cd $(@D)/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
	    $*_magic.gds > magic.log 2>&1
	@grep -a "$* size" $(@D)/$*/magic.log
	$(KLAYOUTPY) layout/extblock.py $(@D)/$*/$*_magic.gds $@

# Three abutted slices, so that DRC and LVS see the joins of the column.
build/layout/column.gds: build/layout/slice.gds layout/column.py
	$(KLAYOUTPY) layout/column.py $< $@

build/layout/column_lvs.spice: build/layout/slice_lvs.spice spice/column.spice
	cat $^ > $@

# Magic's extraction of the slice, with the fingers of each device merged so
# that ngspice evaluates one model per device, and the dummies whose
# terminals are all one net left out.
EXTRACTED := build/layout/slice_extracted.spice
all: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) python/merge_fingers.py
	$(SIGNOFF) extract signoff/slice.toml slice -D slice_extracted= --out build/signoff/extract
	$(PYTHON) python/merge_fingers.py build/extracted/slice.spice $@

# The bias mirror likewise
MIRROR_EXTRACTED := build/layout/bias_mirror_extracted.spice
all: $(MIRROR_EXTRACTED)

$(MIRROR_EXTRACTED): build/layout/bias_mirror.gds build/xschem/bias_mirror.spice python/merge_fingers.py
	$(SIGNOFF) extract signoff/bias_mirror.toml bias_mirror -D mirror_extracted= --out build/signoff/extract_mirror
	$(PYTHON) python/merge_fingers.py build/extracted/bias_mirror.spice $@

# The schematic of the slice with the subcircuits that it instantiates.
build/layout/slice_lvs.spice: build/xschem/comparator.spice build/xschem/dlatch.spice spice/slice.spice
	@mkdir -p $(@D)
	cat $^ > $@

# ------------------------------------------------------------------------------
# Resistance of one ladder pitch and of the foot, outside CI
# ------------------------------------------------------------------------------
RCDIR := build/layout/ladder_rc
NGSPICE_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

ladder-rc: build/layout/slice.gds build/layout/ladder_foot.gds
	@mkdir -p $(RCDIR)
	cd $(RCDIR) && for count in 2 3; do \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ladder_rc.tcl \
	        $(CURDIR)/build/layout/slice.gds $$count column$$count.spice > magic$$count.log 2>&1 || exit 1; \
	done
	cd $(RCDIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ladder_rc.tcl \
	    $(CURDIR)/build/layout/ladder_foot.gds foot foot.spice > magic_foot.log 2>&1
	{ echo ".lib $(NGSPICE_MODELS)/cornerRES.lib res_typ"; \
	  echo ".subckt unit_drawn a b"; \
	  sed -n '1,/ rppd /s/^X[^ ]* *[^ ]* *[^ ]* *[^ ]* *\(rppd.*\)/XR a b 0 \1/p' $(RCDIR)/column3.spice; \
	  echo ".ends"; \
	  echo ".subckt unit_schematic a b"; \
	  sed -n 's/^XUNIT *[^ ]* *[^ ]* *[^ ]* *\(rppd[^$$]*\).*/XR a b 0 \1/p' spice/slice.spice; \
	  echo ".ends"; } > $(RCDIR)/setup.spice
	@test `grep -c '^XR ' $(RCDIR)/setup.spice` -eq 2
	PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice \
	    ngspice -b layout/ladder_rc.sp > $(RCDIR)/ngspice.log 2>&1
	@grep -E '^[a-z_]+ = ' $(RCDIR)/ngspice.log
	@test `grep -cE '^[a-z_]+ = [-0-9.e+]+$$' $(RCDIR)/ngspice.log` -eq 13

# Pictures of the slice and of the column with the drawn leaves, committed
# with their generators.
doc/slice_layout.png: build/layout/slice.gds layout/plot_slice.py
	$(KLAYOUTPY) layout/plot_slice.py $< $@

CORE_LEAVES := build/layout/slice.gds $(LEAVES)

build/layout/core_floorplan.gds: $(CORE_LEAVES) layout/core_floorplan.py
	$(KLAYOUTPY) layout/core_floorplan.py $(CORE_LEAVES) $@

doc/core_layout.png: build/layout/core_floorplan.gds layout/plot_slice.py
	$(KLAYOUTPY) layout/plot_slice.py $< $@ 600

# ------------------------------------------------------------------------------
# Model records, outside CI
# ------------------------------------------------------------------------------
# The model bench at each corner, then the model alone on a fine ramp both
# ways and on a train of column-ADC droops, with that corner's parameters.
MODEL_RUNS := build/model_records/signoff/spec/model

.PHONY: model-records estimates

model-records: deps all
	$(SIGNOFF) sim signoff/ache_gauge.toml model --corner tt,ss_cold,ff_hot -j 3 \
	    --out build/model_records/signoff
	$(PYTHON) python/model_records.py --work build/model_records --table doc/model_records.rst \
	    tt=$(MODEL_RUNS)/tt ss_cold=$(MODEL_RUNS)/ss_cold ff_hot=$(MODEL_RUNS)/ff_hot

# The noise estimate, the input pairs' currents and the power of each block
# hold no row, so signoff run leaves them out. The datasheet takes them from
# here. The noise and pairs decks hold the rail at fixed levels, so each
# corner runs on its own: signoff refuses a list of corners that differ in
# vdd for a deck that never reads {vdd}.
estimates: deps all
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/ache_gauge.toml noise pairs --corner $$corner -j 2 \
	        --out build/estimates/$$corner || exit 1; \
	done
	$(SIGNOFF) sim signoff/ache_gauge.toml power_blocks --corner tt --out build/estimates/power_blocks

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# The runs default to the folders that `signoff run` leaves. Point the
# variables at the folders of `signoff sim ... --out` to draw other runs.
RAMP_RUNS  ?= build/signoff/ache_gauge/spec/ramp
STEP_RUN   ?= build/signoff/ache_gauge/spec/step/tt
SLICE_RUNS ?= build/signoff/ache_gauge/spec/slice

.PHONY: plots plot-deps

plot-deps:
	@$(PYTHON) -c 'import matplotlib, cairosvg, PIL' 2>/dev/null \
	    || $(PYTHON) -m pip install --quiet matplotlib cairosvg pillow

plots: plot-deps doc/slice_layout.png doc/core_layout.png
	$(PYTHON) python/plots.py --doc doc --schematic xschem/comparator.sch \
	    --ramp $(RAMP_RUNS) --step $(STEP_RUN) --slice $(SLICE_RUNS) $(if $(RUN_LABEL),--label "$(RUN_LABEL)")
