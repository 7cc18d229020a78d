# hoyden-gauge build and checks
SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= 8
export TMPDIR ?= /tmp

SAR_NETLIST := build/sar/sar.spice
SAR_GATES := build/sar/sar_gates.v
SAR_COSIM := build/sar/sar_cosim.so

.PHONY: all setup sar sar-tb flow gmid layout layout-png datasheet-plots transfer test check signoff pending convergence crossings clean

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := opamp bias switches comparator refarray ci

all: sar gmid layout

# BUILD
sar: $(SAR_NETLIST) $(SAR_GATES) $(SAR_COSIM)

$(SAR_NETLIST) $(SAR_GATES) &: rtl/sar.sv rtl/sar.tcl
	mkdir -p build/sar
	yosys -q -c rtl/sar.tcl

# The RTL as a Verilator model for ngspice's d_cosim (the trim bench's search). ngspice's
# vlnggen script names the library after the first source and builds it in the current folder.
$(SAR_COSIM): rtl/sar.sv rtl/sar_cosim.v
	mkdir -p build/sar
	cd build/sar && ngspice vlnggen ../../rtl/sar_cosim.v ../../rtl/sar.sv > vlnggen.log 2>&1
	test -f $@

gmid:
	$(PYTHON) char/gmid.py build/gmid

# LAYOUT
# Each script runs in Magic from build/layout, where it writes CELL.gds.
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$*.tcl </dev/null

# The committed pictures in doc/ are made by this target.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-png: $(LAYOUT_CELLS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds tools/layout_png.py
	$(KLAYOUT_PYTHON) tools/layout_png.py $< $@

# LOGIC BENCH
# The self-checking SAR bench in Icarus on the RTL and on the channel's gate netlist (with the
# kit's functional models); it prints cases, failures and x_outputs summed over both, and each
# design's own counts. The sign-off's sar_tb bench runs this target with SAR_TB_DIR set to its
# run folder.
SAR_TB_DIR ?= build/sar

sar-tb: $(SAR_GATES)
	mkdir -p $(SAR_TB_DIR)
	$(PYTHON) rtl/sar_bench.py $(SAR_TB_DIR)

# LOGIC FLOW
# The stock OpenROAD flow on the SAR, as the sign-off's flow bench runs it.
flow:
	$(PYTHON) flow/run.py build/flow

# DATASHEET PLOTS
# The committed plots in doc/ are drawn from the channel's last sign-off run.
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py build/signoff/channel doc

# SETUP AND MAIN JOB
setup:
	bash tools/install.sh
	$(MAKE) all
	$(MAKE) transfer

transfer: sar layout
	signoff sim signoff/channel.toml transfer --corner tt --out build/transfer

# TESTS
test:
	$(PYTHON) -m pytest -q tests

check: test

# SIGN-OFF
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: sar layout
	for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

pending:
	cat signoff/pending

# CONVERGENCE RECORD
# The channel's decks that read VOUT, from the last sign-off run of signoff/channel.toml, run
# again at tt with a halved time step and with reltol 1e-4 (tools/convergence.py).
CONVERGENCE_RUNS := transfer/tt settling/tt trim/tt_sample_1 comp_offset/tt_sample_1 model/tt supply/tt

convergence:
	$(PYTHON) tools/convergence.py --jobs $(JOBS) build/convergence.md \
		$(addprefix build/signoff/channel/spec/,$(CONVERGENCE_RUNS))

# CROSSINGS OUTSIDE CI
crossings: sar layout
	signoff run crossings/crossings.toml -j $(JOBS) --out build/crossings

clean:
	rm -rf build
