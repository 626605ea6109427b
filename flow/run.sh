#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
[ -n "$work" ] || { echo "flow: give a run folder or set SIGNOFF_DIR" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "flow: PDK_ROOT is not set" >&2; exit 1; }

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results} "$work/flow.log" "$work/figures.txt"
cd "$work"
export TMPDIR=/tmp

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# FLOW
TIMEFORMAT="flow: %R s wall, %U s user, %S s system"
status=0
time "${flow[@]}" finish > "$work/flow.log" 2>&1 || status=$?
if [ "$status" != 0 ]; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the flow stopped with status $status, log in $work/flow.log" >&2
  exit 1
fi

# FIGURES
status=0
FIGURES="$work/figures.txt" "${flow[@]}" run RUN_SCRIPT="$root/flow/report.tcl" \
  RUN_LOG_NAME_STEM=7_figures >> "$work/flow.log" 2>&1 || status=$?
if [ "$status" != 0 ]; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the figures script stopped with status $status" >&2
  exit 1
fi

number='-?[0-9]+(\.[0-9]+)?'
for name in setup_slack_ns hold_slack_ns violations; do
  count=$(grep -cE "^$name = $number\$" "$work/figures.txt" || true)
  [ "$count" = 1 ] || { echo "flow: $name missing from $work/figures.txt" >&2; exit 1; }
done
grep '^#' "$work/figures.txt" >&2 || true
grep -E "^(setup_slack_ns|hold_slack_ns|violations) = " "$work/figures.txt"
