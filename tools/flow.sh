#!/usr/bin/env bash
# Trim controller through the stock flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"
: "${FLOW_HOME:?must point to the OpenROAD flow (flow/ of OpenROAD-flow-scripts)}"
: "${PDK_ROOT:?must point to the folder that holds ihp-sg13g2}"

work=build/flow
config=tools/flow/config.mk
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2)
results="$work/results/ihp-sg13g2/trim_ctrl/base"
logs="$work/logs/ihp-sg13g2/trim_ctrl/base"
reports="$work/reports/ihp-sg13g2/trim_ctrl/base"
models="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# Start from an empty work folder, so that nothing of an earlier run is reused
rm -rf "$work"
mkdir -p "$work/sta" "$work/gate"

# Run the flow from synthesis to the routed layout and its DRC
echo "flow: synthesis, floorplan, placement, clock tree, routing, DRC"
if ! "${flow[@]}" finish drc > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: the stock flow failed, see $work/flow.log"
  exit 1
fi
for file in "$results/6_final.v" "$results/6_final.spef" "$logs/5_2_route.log" "$reports/6_drc.lyrdb"; do
  [[ -s "$file" ]] || { echo "flow: $file missing"; exit 1; }
done

# Time the routed netlist with its parasitics, one corner a session
for corner in slow fast; do
  key="${corner^^}_LIB_FILES"
  lib="$("${flow[@]}" -s "print-$key" | sed -n "s/^$key: *//p" | xargs)"
  [[ -f "$lib" ]] || { echo "flow: no Liberty file for the $corner corner ('$lib')"; exit 1; }
  echo "flow: OpenSTA at the $corner corner ($(basename "$lib"))"
  FLOW_LIB="$lib" FLOW_NETLIST="$results/6_final.v" FLOW_SPEF="$results/6_final.spef" \
    FLOW_SDC=tools/flow/trim_ctrl.sdc \
    sta -no_init -no_splash -exit tools/flow/sta.tcl > "$work/sta/$corner.rpt" 2>&1 \
    || { tail -n 20 "$work/sta/$corner.rpt"; echo "flow: OpenSTA failed"; exit 1; }
done

# Run the logic testbench on the RTL and on the routed netlist
echo "flow: logic testbench on the RTL"
iverilog -g2012 -s tb_trim_ctrl -o "$work/gate/rtl.vvp" rtl/trim_ctrl.sv benches/logic/tb_trim_ctrl.sv
vvp -n "$work/gate/rtl.vvp" "+trace=$work/gate/rtl.trace" > "$work/gate/rtl.log"
sed -n "s/^failures = /flow: RTL failures = /p" "$work/gate/rtl.log"

# The kit's cell models carry edge-sensitive delay paths that Icarus declines
# with one warning each. Their delays are zero, so the netlist is simulated
# without them, and the warnings are counted in place of printed.
echo "flow: logic testbench on the routed netlist"
iverilog -g2012 -s tb_trim_ctrl -o "$work/gate/gate.vvp" "$results/6_final.v" \
  "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" benches/logic/tb_trim_ctrl.sv > "$work/gate/compile.log" 2>&1 \
  || { cat "$work/gate/compile.log"; echo "flow: the routed netlist does not compile"; exit 1; }
if grep -v "sorry: ifnone with an edge-sensitive path is not supported" "$work/gate/compile.log" | grep -q .; then
  cat "$work/gate/compile.log"
  echo "flow: unexpected compiler messages on the routed netlist"
  exit 1
fi
echo "flow: $(wc -l < "$work/gate/compile.log") delay paths of the cell models skipped"
vvp -n "$work/gate/gate.vvp" "+trace=$work/gate/gate.trace" > "$work/gate/gate.log"

# Read the reports and compare the decisions
python3 -m shimmer.flow_reports --sta slow "$work/sta/slow.rpt" --sta fast "$work/sta/fast.rpt" \
  --route-log "$logs/5_2_route.log" --drc "$reports/6_drc.lyrdb" \
  --rtl-trace "$work/gate/rtl.trace" --gate-trace "$work/gate/gate.trace" --gate-log "$work/gate/gate.log"
