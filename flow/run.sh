#!/usr/bin/env bash
# ============================================================================
# run.sh  stock OpenROAD flow on the wake-up sequencer
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# Every run starts from an empty folder, so no stage is taken from an older one.
# TMPDIR is kept short because yosys-abc hangs under a long one, and the
# caller's make settings are dropped so that none of them reaches the flow.
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"
export SEQ_ROOT=$root
export TMPDIR=/tmp
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" \
        WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
cd "$root"
python3 -m indigo_vane.flow_report "$work"
