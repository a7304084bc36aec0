#!/bin/sh
# ==============================================================================
# sequencer_bench.sh: sequencer testbench and a read through the model
# ==============================================================================
# Run from the project's root, as "bench/sequencer_bench.sh" for the RTL or
# "bench/sequencer_bench.sh gates" for the synthesised netlist on the kit's
# functional cell models. Under signoff the RTL also drives the read-path
# model, whose parameters come from block simulations at signoff's corner.
# Exits non-zero when a simulation doesn't run to its end.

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

# ------------------------------------------------------------------------------
# Sequence, reset and glitch checks
# ------------------------------------------------------------------------------

# shellcheck disable=SC2086
iverilog -g2012 -Wall -Wno-timescale -o "$work/sequencer_tb.vvp" $design bench/sequencer_tb.sv
vvp -n "$work/sequencer_tb.vvp" > "$work/sequencer_tb.log"
grep -v '^failures = \|^unknown_outputs = ' "$work/sequencer_tb.log" || true

# a run cut short prints no figures
sequence_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/sequencer_tb.log")
unknown_outputs=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/sequencer_tb.log")
test -n "$sequence_failures" && test -n "$unknown_outputs"

# ------------------------------------------------------------------------------
# Whole read through the model
# ------------------------------------------------------------------------------

echo "unknown_outputs = $unknown_outputs"
echo "sequence_failures = $sequence_failures"

# Outside signoff there is no corner for the block runs: the read is not run,
# and the bench's total, which needs it, is not printed.
if [ -z "${SIGNOFF_HEADER:-}" ]; then
  echo "read through the model not run: no corner from signoff, so no total failures figure"
  exit 0
fi
python3 -m frafuse.model_bench --read > "$work/read.log"
cat "$work/read.log"
read_failures=$(sed -n 's/^model_read_failures = \([0-9][0-9]*\)$/\1/p' "$work/read.log")
test -n "$read_failures"
echo "failures = $((sequence_failures + read_failures))"
