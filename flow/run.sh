#!/usr/bin/env bash
# Runs tx_control through the stock ORFS flow into build/flow and prints its routing and antenna
# violations and the worst setup and hold slack, timed at the slow and fast corners one at a time.
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$(pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
WORK=$ROOT/build/flow
STEM=ihp-sg13g2/tx_control/base
RESULTS=$WORK/results/$STEM
ORFS=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk"
      WORK_HOME="$WORK" FLOW_VARIANT=base NUM_CORES=2)

fail() {
    echo "flow: $*" >&2
    exit 1
}

rm -rf "$WORK"
mkdir -p "$WORK/judge"

# flow
start=$SECONDS
if ! (cd "$WORK" && "${ORFS[@]}" finish) > "$WORK/flow.log" 2>&1; then
    tail -n 20 "$WORK/flow.log" >&2
    fail "the ORFS flow failed, see build/flow/flow.log"
fi
echo "flow: ORFS took $((SECONDS - start)) s" >&2

for file in 6_final.odb 6_final.spef; do
    [ -s "$RESULTS/$file" ] || fail "no $RESULTS/$file"
done

# timing at each corner alone
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$(cd "$WORK" && "${ORFS[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$lib" ] && [ "$(wc -w <<< "$lib")" -eq 1 ] && [ -f "$lib" ] \
        || fail "$variable is '$lib', not one Liberty file"
    JUDGE_CORNER=$corner JUDGE_LIB=$lib JUDGE_ODB=$RESULTS/6_final.odb \
        JUDGE_SPEF=$RESULTS/6_final.spef JUDGE_SDC=$ROOT/flow/tx_control.sdc \
        openroad -exit -no_init -no_splash -threads 1 "$ROOT/flow/judge.tcl" \
        > "$WORK/judge/$corner.log" 2>&1 \
        || fail "timing at $corner failed, see build/flow/judge/$corner.log"
done

# figures
python3 "$ROOT/tools/flow_figures.py" \
    "$WORK/reports/$STEM/5_route_drc.rpt" \
    "$WORK/logs/$STEM/5_2_route.json" \
    "$WORK/judge/slow.log" "$WORK/judge/fast.log"
