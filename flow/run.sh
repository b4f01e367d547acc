#!/bin/sh
set -eu

[ $# -eq 1 ] || { echo "usage: flow/run.sh WORK_FOLDER, from the project root" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
[ -z "$(ls -A "$work")" ] || { echo "flow/run.sh: $1 is not empty, and make would reuse what is there" >&2; exit 2; }

# SYNTHESIS
# abc writes its scratch files under TMPDIR.
mkdir "$work/synth"
TMPDIR=/tmp CTRL_RTL="$root/rtl/nilecho_ctrl.sv" \
    CTRL_LIBERTY="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
    CTRL_BUILD="$work/synth" \
    yosys -q -l "$work/synth/yosys.log" -c "$root/rtl/synth.tcl"

# DRC DECK
# The platform's deck asks for four threads.
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" >"$work/sky130hd.lydrc"
grep -q '^threads(1)$' "$work/sky130hd.lydrc"

# PLACE, ROUTE AND CHECK
# The flow writes scratch files where make runs, so make runs in the work folder.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" finish drc
