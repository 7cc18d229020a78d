# hoyden-gauge build and checks
SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= 8
export TMPDIR ?= /tmp

SAR_NETLIST := build/sar/sar.spice

.PHONY: all setup sar gmid transfer test check signoff pending crossings clean

all: sar

# BUILD
sar: $(SAR_NETLIST)

$(SAR_NETLIST): rtl/sar.sv rtl/sar.tcl
	mkdir -p build/sar
	yosys -q -c rtl/sar.tcl

gmid:
	$(PYTHON) char/gmid.py char/out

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
