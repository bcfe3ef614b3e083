#!/usr/bin/env bash
# Logic through the stock flow
set -euo pipefail
work=${1:?usage: flow/run.sh WORK_FOLDER}
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$flow_home/Makefile" ] || { echo "flow: no stock flow at $flow_home" >&2; exit 1; }
command -v openroad >/dev/null || { echo "flow: openroad is not installed" >&2; exit 1; }

# Start from an empty work folder, so no step is taken from an earlier run
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Give ABC a short temporary folder and a terminal type, without which it hangs
export TMPDIR=$(mktemp -d /tmp/doorail-flow.XXXXXX)
trap 'rm -rf "$TMPDIR"' EXIT
case "${TERM:-dumb}" in dumb) export TERM=xterm ;; esac

# Run synthesis to the final report, without the GDS, on NUM_CORES cores
echo "flow: $flow_home on $root/flow/config.mk, work in $work"
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
"${orfs[@]}" NUM_CORES="${NUM_CORES:-2}" "$work/logs/ihp-sg13g2/doorail_logic/base/6_report.log"

# Read the power at the typical corner in a session of its own, because a session with both
# timing corners reports zero power for the second one
echo "flow: power at the typical corner"
"${orfs[@]}" NUM_CORES=1 run RUN_SCRIPT="$root/flow/power.tcl" RUN_LOG_NAME_STEM=7_power
echo "flow: reports in $work/reports/ihp-sg13g2/doorail_logic/base"
