#!/usr/bin/env bash
# Run the trim controller testbench in Icarus
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work"

# compile the design and its bench
echo "logic: compiling"
iverilog -g2012 -s tb_trim_ctrl -o "$work/tb_trim_ctrl.vvp" "$root/rtl/trim_ctrl.sv" "$root/benches/logic/tb_trim_ctrl.sv"

# run, and fail when the bench prints no figures
vvp -n "$work/tb_trim_ctrl.vvp" | tee "$work/logic.log"
grep -q "^failures = " "$work/logic.log"
grep -q "^x_after_reset = " "$work/logic.log"
