#!/usr/bin/env bash
# Project set-up

# Installs the Debian packages that the project needs and the machine lacks, then checks
# the tools that come with the machine image. make test and make sim run it first.
set -euo pipefail

# Find what is missing
missing=()
command -v tclsh > /dev/null || missing+=(tcl)
if ! command -v tclsh > /dev/null || ! echo 'package require math::fourier; exit 0' | tclsh > /dev/null 2>&1; then
    missing+=(tcllib)
fi
command -v g++ > /dev/null || missing+=(g++)
command -v perl > /dev/null || missing+=(perl)
command -v python3 > /dev/null || missing+=(python3)

# Install it
if [ ${#missing[@]} -eq 0 ]; then
    echo "install: the Debian packages are present"
else
    echo "install: installing ${missing[*]}"
    if [ "$(id -u)" -eq 0 ]; then
        runner=()
    elif command -v sudo > /dev/null; then
        runner=(sudo)
    else
        echo "install: ${missing[*]} missing, and neither root nor sudo is at hand" >&2
        exit 1
    fi
    export DEBIAN_FRONTEND=noninteractive
    "${runner[@]}" apt-get update -qq
    "${runner[@]}" apt-get install -y -qq "${missing[@]}" > /dev/null
fi

# Check the machine's own tools
# ngspice with d_cosim, Verilator, Icarus Verilog, Magic, netgen, KLayout, the
# OpenROAD flow and signoff are part of this machine's image.
for tool in ngspice verilator iverilog vvp magic netgen klayout signoff tclsh make g++; do
    if ! command -v "$tool" > /dev/null; then
        echo "install: $tool is missing" >&2
        exit 1
    fi
done
python_exe="${PYTHON_EXE:-/opt/eda/bin/python3}"
if ! "$python_exe" -c "import klayout.db, klayout.lay" > /dev/null 2>&1; then
    echo "install: $python_exe has no klayout module" >&2
    exit 1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
    echo "install: the IHP SG13G2 kit is missing under PDK_ROOT" >&2
    exit 1
fi
if [ ! -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ]; then
    echo "install: the OpenROAD flow is missing under FLOW_HOME" >&2
    exit 1
fi
echo "install: all tools found"
