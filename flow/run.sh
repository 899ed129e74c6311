#!/usr/bin/env bash
# Runs the stock OpenROAD flow on aegeq_ctrl in WORK, then times and checks the final database there.
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: flow/run.sh WORK" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is unset (OpenROAD-flow-scripts of the kit)}"
export AEGEQ_ROOT="$(cd "$(dirname "$0")/.." && pwd)"
mkdir -p "$1"
work="$(cd "$1" && pwd)"
case "$work/" in "$AEGEQ_ROOT"/build/*) ;; "$AEGEQ_ROOT"/*) echo "the work folder must lie outside the sources: $work" >&2; exit 2;; esac

# yosys-abc hangs where TMPDIR is long and TERM is unset or dumb.
export TMPDIR=/tmp
export TERM="${TERM:-xterm}"
[ "$TERM" != dumb ] || export TERM=xterm

cd "$work"
rm -rf logs objects reports results final
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$AEGEQ_ROOT/flow/config.mk" WORK_HOME="$work" finish

# Timing at both corners with the derate, routing DRC and antennas, read from the final database.
mkdir -p final
export RESULTS="$work/results/ihp-sg13g2/aegeq_ctrl/base"
export PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2"
export FINAL_DIR="$work/final"
openroad -no_init -no_splash -threads 2 -exit "$AEGEQ_ROOT/flow/final_check.tcl" 2>&1 | tee final/final_check.log
