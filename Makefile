SHELL := /bin/bash
.DELETE_ON_ERROR:
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
# drawn cells also get a netlist without their estimated wire loads (lvs_ignore), for LVS
DRAWN := integ1
LVS_NETLISTS := $(DRAWN:%=build/xschem/lvs/%.spice)
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIG := signoff/oriel.toml
MAX_CTRL_CELLS := 60

.PHONY: all setup build netlists logic layout layout-png test unit signoff refit plots crossings results clean

all: setup build model-typ
	signoff sim $(CONFIG) sine --corner typ

setup:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest numpy

build: netlists logic layout

netlists: $(NETLISTS) $(LVS_NETLISTS)

build/xschem/%.spice: cells/%.sch xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

build/xschem/lvs/%.spice: cells/%.sch xschemrc
	@mkdir -p build/xschem/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set lvs_ignore 1' -o build/xschem/lvs -N $*.spice $< > build/xschem/lvs/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/lvs/$*.log)"; exit 1; }

logic: build/logic/oriel_ctrl.spice build/logic/ctrl_cosim_model.inc

build/logic/oriel_ctrl.v: rtl/oriel_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c scripts/synth_ctrl.tcl
	@cells=$$(awk '/cells$$/ {print $$1; exit}' build/logic/oriel_ctrl.stat); \
	  echo "oriel_ctrl: $$cells kit cells"; \
	  [ -n "$$cells" ] && [ $$cells -le $(MAX_CTRL_CELLS) ] || { echo "oriel_ctrl needs at most $(MAX_CTRL_CELLS) cells"; exit 1; }

build/logic/oriel_ctrl.spice: build/logic/oriel_ctrl.v scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< --top oriel_ctrl --cells $(STDCELLS) --output $@

# the same netlist in Icarus for the wake deck's d_cosim instance, whose model line needs the
# compiled file's absolute path
build/logic/oriel_ctrl.vvp: build/logic/oriel_ctrl.v benches/ctrl_cosim.v
	iverilog -g2012 -gno-specify -s ctrl_cosim -o $@ benches/ctrl_cosim.v $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v $< \
	  > build/logic/vvp.log 2>&1 || { tail build/logic/vvp.log; exit 1; }

build/logic/ctrl_cosim_model.inc: build/logic/oriel_ctrl.vvp
	printf '* written by make for benches/ctrl_cosim.inc\n.model oriel_ctrl_vvp d_cosim simulation="ivlng" delay=70p sim_args=["%s"]\n' $(abspath $<) > $@

# Magic writes rppd without its EXTBlock layer, which the kit's decks need to
# see the resistor, so a KLayout step adds it
layout: build/layout/integ1.gds

build/layout/integ1.gds: layout/integ1.tcl scripts/extblock.py
	rm -rf build/layout/magic $@
	@mkdir -p build/layout/magic
	cd build/layout/magic && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../../layout/integ1.tcl > magic.log 2>&1
	@[ -s build/layout/magic/integ1_magic.gds ] || { grep -i error build/layout/magic/magic.log; echo "magic wrote no integ1 layout (see build/layout/magic/magic.log)"; exit 1; }
	python3 scripts/extblock.py build/layout/magic/integ1_magic.gds $@

layout-png: build/layout/integ1.gds
	python3 scripts/plot_layout.py build/layout/integ1.gds doc/plots/integ1_layout.png --width 320

test: setup build unit signoff

unit:
	python3 -m pytest -q tests

signoff: build
	signoff run signoff/integ1.toml
	signoff run $(CONFIG)

refit:
	python3 scripts/loop_fit.py doc/loop_fit_typ.json

# the spectrum of the last signoff run's sine codes, for the datasheet
plots:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
	python3 scripts/plot_spectrum.py build/signoff/oriel/spec/sine/typ/codes.txt doc/plots/spectrum_typ.png \
	  --title "sine at typ, transistors,"
	python3 scripts/plot_wake.py build/signoff/oriel/spec/wake/typ/pins.txt doc/plots/wake_typ.png \
	  --title "wake at typ, transistors, sequencer in Icarus,"

# the README's results table from the last signoff run's figures
results:
	python3 scripts/results_table.py build/signoff/oriel/spec/values.csv README.md doc/datasheet.rst

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: setup build
	python3 scripts/crossings.py doc/crossings.rst

# the real-number model at typical, from the typed-in parameters: spectrum and SNDR over 16384 codes,
# and outside CI its level sweep, overload recovery and a 65536-code spectrum
MODEL_PARAMS := model/params_typ.txt

.PHONY: model-typ model-sweep

model-typ:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy matplotlib
	@mkdir -p build/model
	python3 scripts/model_run.py --params $(MODEL_PARAMS) --codes 16384 --amplitude-dbfs -6 --out build/model/typ_codes.txt
	python3 scripts/plot_spectrum.py build/model/typ_codes.txt doc/plots/model_spectrum_typ.png --record 16384 \
	  --title "model at typ, $(MODEL_PARAMS), 16384 codes,"

model-sweep:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy matplotlib
	python3 scripts/model_sweep.py --params $(MODEL_PARAMS) --results doc/model_results.rst \
	  --plot doc/plots/sndr_vs_level.png

# oriel_ctrl through the kit's OpenROAD flow, and a picture of the routed block
.PHONY: flow flow-png wake-phases

FLOW_GDS := build/flow/results/ihp-sg13g2/oriel_ctrl/base/6_final.gds

flow:
	bash flow/run.sh build/flow

flow-png: flow
	python3 scripts/plot_layout.py $(FLOW_GDS) doc/plots/oriel_ctrl_layout.png --width 480

# pd released at eight phases of the clock at typ, outside CI. Each run takes about half an hour
# of CPU, so run it as make -j8 wake-phases.
WAKE_PHASES := 0 1 2 3 4 5 6 7

wake-phases: $(WAKE_PHASES:%=build/wake_phases/phase%/done)
	python3 scripts/wake_phases.py build/wake_phases doc/wake_phases.rst

build/wake_phases/phase%/done: benches/wake_phase.sp benches/wake_phases.toml | build
	signoff sim benches/wake_phases.toml wake_phase --corner typ \
	  --at release=$$(python3 scripts/wake_phases.py --release $*) --out build/wake_phases/phase$*
	touch $@

clean:
	rm -rf build
