#!/usr/bin/env bash
# ============================================================================
# run.sh  sequencer testbench and reset test in Icarus
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=${SIGNOFF_DIR:-$root/build/seq}

# the RTL, or with "routed" the flow's routed netlist (make flow)
design=$root/rtl/wake_seq.sv
if [ "${1:-}" = routed ]; then
    design=$root/build/flow/results/sky130hd/wake_seq/base/6_final.v
    work=${SIGNOFF_DIR:-$root/build/seq_routed}
fi
if [ ! -s "$design" ]; then
    echo "run.sh: no $design" >&2
    exit 1
fi
flags=(-g2012 -DFUNCTIONAL -DUNIT_DELAY=)
models=("$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
mkdir -p "$work"

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
iverilog "${flags[@]}" -s wake_seq_tb -o "$work/bench.vvp" \
    "$design" "$here/wake_seq_ref.sv" "$here/wake_seq_tb.sv" "${models[@]}"
iverilog "${flags[@]}" -s reset_test -o "$work/reset.vvp" \
    "$design" "$here/reset_test.sv" "${models[@]}"

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# Only the figure lines go to stdout, where every "name = number" is judged.
run() {
    local name=$1 figure=$2
    vvp -n "$work/$name.vvp" > "$work/$name.log"
    grep -v "^$figure = " "$work/$name.log" >&2 || true
    if ! grep -E "^$figure = [0-9]+$" "$work/$name.log"; then
        echo "$name: no $figure line in $work/$name.log" >&2
        exit 1
    fi
}

run bench failures
run reset reset_unknowns
