#!/bin/sh
# ==============================================================================
# sequencer_flow.sh: stock flow figures and final netlist simulation
# ==============================================================================
# Run from the project's root. Runs flow/stock_flow.sh afresh in build/flow,
# then the sequencer testbench in Icarus on the routed netlist (6_final.v) with
# the kit's functional cell models. Logs go to SIGNOFF_DIR.

set -eu

logs=${SIGNOFF_DIR:-build/sequencer_flow}
mkdir -p "$logs"
work=build/flow
results=$work/results/sky130hd/sequencer/base
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

FLOW_LOGS=$logs flow/stock_flow.sh "$work" > "$logs/flow_figures.txt"

# ------------------------------------------------------------------------------
# Final netlist
# ------------------------------------------------------------------------------

# The flow writes 6_final.v without power pins and without fill, tap and
# decap cells. The models are read without USE_POWER_PINS to match, and in
# that form a physical cell that slipped through is a module with no ports.
netlist=$results/6_final.v
test -s "$netlist" || { echo "sequencer_flow.sh: no $netlist" >&2; exit 1; }
if grep -Eq '\.(VPWR|VGND|VPB|VNB)\(' "$netlist"; then
  echo "sequencer_flow.sh: $netlist has power pins, which the models here lack" >&2
  exit 1
fi

iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#0.05 \
  -o "$logs/sequencer_final.vvp" \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$netlist" bench/sequencer_tb.sv \
  > "$logs/iverilog.log" 2>&1 || { cat "$logs/iverilog.log" >&2; exit 1; }
vvp -n "$logs/sequencer_final.vvp" > "$logs/sequencer_final.log" 2>&1

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

cat "$logs/flow_figures.txt"
python3 -m frafuse.flow_report --final-testbench "$logs/sequencer_final.log"
