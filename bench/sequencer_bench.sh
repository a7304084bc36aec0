#!/bin/sh
# ==============================================================================
# sequencer_bench.sh: runs the sequencer testbench in Icarus
# ==============================================================================
# Run from the project's root, as "bench/sequencer_bench.sh" for the RTL or
# "bench/sequencer_bench.sh gates" for the synthesised netlist on the kit's
# functional cell models. Exits non-zero when the simulation doesn't run to
# its end.

set -eu

work=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$work"

case "${1:-rtl}" in
  rtl)
    design="rtl/sequencer.sv" ;;
  gates)
    models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    design="-DFUNCTIONAL -DUNIT_DELAY=#0.05 $models/primitives.v $models/sky130_fd_sc_hd.v build/sequencer/sequencer.v" ;;
  *)
    echo "usage: $0 [rtl|gates]" >&2
    exit 2 ;;
esac

# shellcheck disable=SC2086
iverilog -g2012 -Wall -Wno-timescale -o "$work/sequencer_tb.vvp" $design bench/sequencer_tb.sv
vvp -n "$work/sequencer_tb.vvp" > "$work/sequencer_tb.log"
cat "$work/sequencer_tb.log"

# a run cut short prints no figures
grep -q '^failures = [0-9]' "$work/sequencer_tb.log"
grep -q '^unknown_outputs = [0-9]' "$work/sequencer_tb.log"
