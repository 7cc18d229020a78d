#!/usr/bin/env bash
# Packages that the build and the tests use beyond the machine's EDA tools.
set -euo pipefail

# Verilator and a C++ compiler build the SAR's RTL model for ngspice's d_cosim.
missing=()
for tool in make patch rsync verilator g++; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if ((${#missing[@]})); then
  apt-get update -q
  apt-get install -y -q "${missing[@]}"
fi

python3 -m pip install -q --disable-pip-version-check pytest klayout matplotlib

for tool in ngspice yosys iverilog magic openroad signoff; do
  command -v "$tool" >/dev/null || { echo "install.sh: $tool is not on PATH" >&2; exit 1; }
done
[[ -f "${FLOW_HOME:-}/Makefile" ]] || { echo "install.sh: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }
