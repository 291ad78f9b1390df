#!/usr/bin/env bash
# ==============================================================================
# run.sh: dac_logic through the stock flow in build/flow, then its corner report
# ==============================================================================
# bash flow/run.sh   (from any folder; nothing is written under $FLOW_HOME)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# abc hangs with a long TMPDIR
export TMPDIR=/tmp
results=$work/results/ihp-sg13g2/dac_logic/base
reports=$work/reports/ihp-sg13g2/dac_logic/base

run() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > flow.log 2>&1 \
    || { tail -n 40 flow.log; echo "flow failed: build/flow/flow.log"; return 1; }
  RESULTS=$results REPORTS=$reports \
    openroad -exit -no_init -threads 1 "$root/flow/report.tcl" > report.log 2>&1 \
    || { tail -n 20 report.log; echo "corner report failed: build/flow/report.log"; return 1; }
}

rm -rf "$work"
mkdir -p "$work"
cd "$work"
# the time line goes to flow_time.txt too: the flow bench counts the flow's CPU as its own
TIMEFORMAT='flow time: %R s wall, %U s user + %S s system CPU'
{ time run 2>&3; } 3>&2 2> flow_time.txt
cat flow_time.txt
