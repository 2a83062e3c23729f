#!/usr/bin/env bash
# Build the trim controller model for d_cosim
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
mkdir -p "$root/build"

# compile for Icarus under ngspice (ivlng)
echo "build_rtl: iverilog trim_ctrl_cosim -> build/trim_ctrl.vvp"
iverilog -g2012 -s trim_ctrl_cosim -o "$root/build/trim_ctrl.vvp" "$root/rtl/trim_ctrl.sv"
echo "build_rtl: done"
