# hoyden-gauge build and checks
SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= 8
export TMPDIR ?= /tmp

SAR_NETLIST := build/sar/sar.spice

.PHONY: all setup sar sar-tb gmid transfer test check signoff pending crossings clean

all: sar gmid

# BUILD
sar: $(SAR_NETLIST)

$(SAR_NETLIST): rtl/sar.sv rtl/sar.tcl
	mkdir -p build/sar
	yosys -q -c rtl/sar.tcl

gmid:
	$(PYTHON) char/gmid.py build/gmid

# LOGIC BENCH
# Icarus run of the self-checking SAR bench; it prints failures and x_outputs.
sar-tb:
	mkdir -p build/sar
	iverilog -g2012 -o build/sar/sar_tb.vvp rtl/sar.sv rtl/sar_tb.sv
	vvp -n build/sar/sar_tb.vvp

# SETUP
setup:
	bash tools/install.sh
	$(MAKE) all

# MAIN JOB AND TESTS
transfer: sar
	signoff sim signoff/channel.toml transfer --corner tt --out build/transfer

test: sar
	$(PYTHON) -m pytest -q tests

check: transfer test

# SIGN-OFF
signoff: sar
	signoff run signoff/channel.toml -j $(JOBS)

pending:
	cat signoff/pending

# CROSSINGS OUTSIDE CI
crossings: sar
	signoff run crossings/crossings.toml -j $(JOBS) --out build/crossings

clean:
	rm -rf build
