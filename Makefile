# ==============================================================================
# Makefile : build, tests and sign-off of the huiret macro
# ==============================================================================

PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
RTL     := rtl/trim_ctrl.sv
export TMPDIR := /tmp

.PHONY: all rtl synth generated check sim signoff ci clean

all: rtl synth generated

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

# ------------------------------------------------------------------------------
# Generated netlists must match their generators
# ------------------------------------------------------------------------------

GENERATED := spice/trim_ctrl_cosim.sp spice/column.sp spice/array.sp spice/datapath.sp \
             spice/huiret.sp benches/rw.sp benches/rw_schedule.json benches/leak.sp

generated:
	$(PYTHON) spice/generate.py
	$(PYTHON) benches/make_rw.py
	$(PYTHON) benches/make_leak.py
	git diff --exit-code -- $(GENERATED)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: rtl
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim signoff/huiret.toml rw --corner tt
	$(PYTHON) -m huiret.plot_read build/signoff/huiret.sim.rw/spec/rw/tt doc/critical_read.png

signoff: all
	signoff run signoff/huiret.toml

ci: all check signoff

clean:
	rm -rf build
