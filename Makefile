# ==============================================================================
# Makefile : build, tests and sign-off of the huiret macro
# ==============================================================================

PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
RTL     := rtl/trim_ctrl.sv
export TMPDIR := /tmp

.PHONY: all deps rtl synth model flow flow-picture generated layout layout-rules pictures check sim signoff ci \
        offset-tail offset-macro ctl-power crossings trim-coverage datasheet-runs datasheet-plots clean

all: rtl synth generated layout

# ------------------------------------------------------------------------------
# Python packages that the scripts and tests import
# ------------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

rtl: build/rtl/trim_ctrl.vvp

build/rtl/trim_ctrl.vvp: $(RTL) rtl/trim_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

synth: build/rtl/trim_ctrl_gates.sp

build/rtl/trim_ctrl_gates.v: $(RTL) flow/synth.ys
	mkdir -p build/rtl
	cp $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/rtl/typ.lib
	yosys -q -s flow/synth.ys -l build/rtl/synth.log

build/rtl/trim_ctrl_gates.sp: build/rtl/trim_ctrl_gates.v huiret/netlist.py
	$(PYTHON) -m huiret.netlist $< $(KIT)/spice/sg13g2_stdcell.spice $@

# The sequencer placed and routed by ORFS in build/flow, and its picture
flow:
	bash flow/run_flow.sh

flow-picture: flow
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r flow/picture.py \
	    -rd gds=build/flow/results/ihp-sg13g2/trim_ctrl/base/6_final.gds -rd out=doc/controller_layout.png

# ------------------------------------------------------------------------------
# Real-number model, built in both simulators with its default parameters
# ------------------------------------------------------------------------------

MODEL := $(RTL) model/huiret.sv

model: build/model/icarus/huiret.vvp build/model/verilator/Vhuiret

build/model/icarus/huiret.vvp: $(MODEL)
	mkdir -p build/model/icarus
	iverilog -g2012 -Wall -s huiret -o $@ $^

build/model/verilator/Vhuiret: $(MODEL)
	verilator --binary --timing -j 1 --top-module huiret --Mdir build/model/verilator -o Vhuiret $^

# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

# The kit's PCell library writes its preprocessed modules into the temporary
# folder and deletes them after loading, so two layout builds that share one
# folder (the planted faults are built side by side) can delete each other's.
# Each build tree therefore gets a folder of its own.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(CURDIR)/build/tmp klayout -zz

layout:
	mkdir -p build/gds build/tmp
	$(KLAYOUT) -r layout/core.py -rd out=build/gds

# The committed pictures of the drawn tile and slice in doc/
pictures: layout
	$(KLAYOUT) -r layout/picture.py -rd gds=build/gds -rd doc=doc

# ------------------------------------------------------------------------------
# Generated netlists must match their generators
# ------------------------------------------------------------------------------

GENERATED := spice/trim_ctrl_cosim.sp spice/column.sp spice/array.sp spice/datapath.sp \
             spice/huiret.sp benches/rw.sp benches/rw_schedule.json benches/leak.sp \
             benches/guard.sp benches/guard_schedule.json

generated:
	$(PYTHON) spice/generate.py
	$(PYTHON) benches/make_rw.py
	$(PYTHON) benches/make_leak.py
	$(PYTHON) benches/make_guard.py
	git diff --exit-code -- $(GENERATED)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: deps rtl
	$(PYTHON) -m pytest -q tests

sim: deps all
	signoff sim signoff/huiret.toml rw --corner tt
	$(PYTHON) -m huiret.plot_read build/signoff/huiret.sim.rw/spec/rw/tt build/critical_read.png

# The drawn cells' own rule check for designers; CI takes the rule rows from
# the rules bench of the macro's configuration.
GDS := build/gds/bitcell.gds build/gds/bitcell_tile.gds build/gds/sense_slice.gds

layout-rules: layout
	$(PYTHON) -m huiret.rules --fail $(GDS)

signoff: all
	signoff run signoff/huiret.toml
	signoff run signoff/core.toml

ci: all check signoff

CORES ?= $(shell nproc)
comma := ,

# Trim over 200 samples at the corners that bound the reach (sf) and the
# residual (fs); too long for CI, so its result is recorded in a note.
offset-tail: all
	signoff sim signoff/huiret.toml trim -j $(CORES) --corner sf --samples 200 --out build/offset_tail/sf
	signoff sim signoff/huiret.toml trim -j $(CORES) --corner fs --samples 200 --out build/offset_tail/fs

# The offset that the trim leaves in the macro, with three mismatch samples at
# ff and fs, where the DAC step is largest; too long for CI, so its result is
# recorded in a note.
offset-macro: all
	signoff sim signoff/huiret.toml rw -j $(CORES) --corner ff,fs --samples 3 --out build/offset_macro

# The synthesised sequencer run through its trim on its power switch at the
# slow corner, where the switch drops most; recorded in the leak note.
ctl-power: all
	signoff sim signoff/huiret.toml ctl_power --corner ss

# Each block's shortest bench once at the corners that cross the ranges
# (slow and cold, fast and hot at low supply, typical with worst and with best
# passives); too long for CI, so its results are recorded in a document.
CROSSINGS := ss_cold,ff_hot_low,tt_worst_passives,tt_best_passives

crossings: all
	signoff sim benches/crossings.toml trim snm strike leak ctl_power guard \
	    -j $(CORES) --corner $(CROSSINGS) --samples 2 --out build/crossings/blocks
	signoff sim benches/crossings.toml rw -j $(CORES) --corner $(CROSSINGS) --samples 0 \
	    --out build/crossings/rw

# Trim of 10,000 amplifiers a corner on the model, their offsets drawn from
# the spread of each corner (model/trim_coverage_corners.csv); too long for
# CI, so its result is recorded in a note.
trim-coverage:
	$(PYTHON) -m huiret.trim_coverage build/trim_coverage

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# Leakage over temperature and the noise estimate, from corners of the
# datasheet's own; the other curves come from a whole sign-off run (RUN).
LEAK_TEMPS := ff_m40,ff_0,ff_27,ff_85,ff_125
RUN        ?= build/signoff/huiret/spec
SHEET      := build/datasheet

datasheet-runs: all
	signoff sim benches/datasheet.toml leak -j $(CORES) --corner $(LEAK_TEMPS) --out $(SHEET)/leak
	signoff sim benches/datasheet.toml noise -j $(CORES) --corner tt,ss,ff,sf,fs --out $(SHEET)/noise

datasheet-plots:
	$(PYTHON) -m huiret.plot_read $(RUN)/rw/ss doc/read_ss.png
	$(PYTHON) -m huiret.plot_datasheet offset $(wildcard $(RUN)/rw/*) doc/offset_trim.png
	$(PYTHON) -m huiret.plot_datasheet butterfly $(wildcard $(RUN)/snm/*_sample_*) doc/hold_butterfly.png
	$(PYTHON) -m huiret.plot_datasheet strike $(RUN)/strike/ss doc/strike.png
	$(PYTHON) -m huiret.plot_datasheet leakage $(foreach corner,$(subst $(comma), ,$(LEAK_TEMPS)),$(SHEET)/leak/spec/leak/$(corner)) \
	    doc/leakage_temperature.png

clean:
	rm -rf build
