#!/usr/bin/env bash
set -u

out=${1:?usage: scripts/logic.sh OUT_DIR}
root=$PWD
mkdir -p "$out" && cd "$out" || exit 1

# BUILD
iverilog -g2012 -Wall -Wno-timescale -o sequencer_tb.vvp -s sequencer_tb \
    "$root/rtl/sequencer.sv" "$root/model/monitor_model.sv" "$root/tests/sequencer_tb.sv" \
    || { echo "logic: compilation failed"; exit 1; }

# RUN
# vvp exits 0 when checks fail, so the figure lines carry the result. This script fails only
# when the bench could not judge: a crash, a missing figure line, or a failure count that
# disagrees with the FAIL lines printed.
vvp -n sequencer_tb.vvp > sequencer_tb.log 2>&1
status=$?
cat sequencer_tb.log
[ "$status" = 0 ] || { echo "logic: vvp exited with status $status"; exit 1; }

for figure in checks failures unknown_outputs; do
    [ "$(grep -Ec "^$figure = [0-9]+$" sequencer_tb.log)" = 1 ] \
        || { echo "logic: expected one $figure line"; exit 1; }
done

failures=$(sed -n 's/^failures = //p' sequencer_tb.log)
listed=$(grep -c '^FAIL ' sequencer_tb.log)
[ "$failures" = "$listed" ] || { echo "logic: $failures failures counted, $listed listed"; exit 1; }
