# enamel-dusk flow

CONFIG  ?= signoff/enamel_dusk.toml
BENCH   ?= frame
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl layout frame sim crossings check test clean flow model-params model-records noise-weighting plots plots-ci lag records

all: netlists rtl layout

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# LOGIC
rtl: build/rtl/sequencer_bench.vvp

# The benches' sequencer settles after 20 clocks, so the second frame is the first valid one.
build/rtl/sequencer_bench.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -P sequencer.SETTLE_CYCLES=20 -o $@ $<

# SEQUENCER THROUGH THE STOCK FLOW
flow:
	tclsh flow/flow.tcl

# MODEL PARAMETERS AND RECORDS
# The sequencer's testbench reads the typical corner's parameters, committed as model/params_tt.txt.
model-params: all
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model-params
	cp build/model-params/spec/model/tt/params.txt model/params_tt.txt

# The photon-transfer record takes 512 reads a level, too long for the sign-off run.
model-records: all
	MODEL_PTC_READS=512 signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 --out build/records/model

# LAYOUT
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := pixel col_load dds

layout: build/layout/core.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@; see build/layout/$*.log"; exit 1; }

build/layout/core.gds: $(LEAVES:%=build/layout/%.gds)

# The picture is committed; remake it after a change of the core.
doc/core_layout.png: build/layout/core.gds layout/core_png.py
	klayout -zz -r layout/core_png.py

# ONE BENCH AT ONE CORNER
frame: all
	signoff sim $(CONFIG) frame --corner tt --samples 0

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# CROSSINGS OUTSIDE CI
# Every bench of the sign-off configuration at the seven crossings, without mismatch samples.
CROSSINGS := ff_hot_low,fs_cold_high,fs_cold_low,sf_cold_low,sf_hot_high,ff_hot_res_high,ss_cold_res_low
CROSSING_BENCHES := frame power loop_ac loop_ac_small filter startup pdbias pdspread cg linearity offset noise ls controls reset_supply rst_ref_ac rst_ref_startup

crossings: all
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings

# WEIGHTING CHECK OUTSIDE CI
noise-weighting: all
	signoff sim signoff/checks/noise_weighting.toml noise_weighting --corner tt --samples 0 --out build/signoff/noise_weighting

# RECORDS OUTSIDE CI
# Lag on transistors and the loop's datasheet curves into build/records (doc/lag.md, doc/loop-records.md).
lag: all
	tclsh scripts/records.tcl lag

records: all
	tclsh scripts/records.tcl loop

# DATASHEET CURVES
# make plots redraws the committed curves in doc/plots from the last sign-off run and the record
# targets (records, lag, model-records). CI draws the curves that its own run feeds into build/plots.
PLOTS_RUN ?= build/signoff/enamel_dusk

plots:
	tclsh doc/plots.tcl doc/plots $(PLOTS_RUN) build/records

plots-ci:
	tclsh doc/plots.tcl build/plots build/signoff/enamel_dusk build/records linearity noise_terms

# WHOLE CHECK
check: all test
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

test:
	tclsh tests/model_test.tcl
	tclsh tests/flow_test.tcl
	tclsh tests/noise_test.tcl
	tclsh tb/seq.tcl +strict

clean:
	rm -rf build spec
