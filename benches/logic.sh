#!/usr/bin/env bash
# Logic bench of tx_control in Icarus: self-checking testbench with the model, and reset test
set -euo pipefail

cd "$(dirname "$0")/.."

# fitted model parameters, typical corner unless TX_MODEL_PARAMS names another package
params=${TX_MODEL_PARAMS:-model/tx_model_params_tt.sv}

if [[ -n ${SIGNOFF_DIR:-} ]]; then
    out=$SIGNOFF_DIR
    mkdir -p "$out"
else
    out=$(mktemp -d)
    trap 'rm -rf "$out"' EXIT
fi

fail() {
    echo "logic: $*" >&2
    exit 1
}

[[ -f $params ]] || fail "no parameter package at $params"

# model sources, without testbenches and without the packages of other corners
model=()
for file in model/*.sv; do
    case $(basename "$file") in
        tb_*|tx_model_params*) ;;
        *) model+=("$file") ;;
    esac
done
((${#model[@]})) || fail "no model sources in model/"

# The RTL has no timescale of its own and takes the testbench's.
iverilog -g2012 -Wall -Wno-timescale -s tb_logic -o "$out/tb_logic.vvp" \
    "$params" benches/tb_logic.sv rtl/*.sv "${model[@]}" > "$out/tb_logic.compile.log" 2>&1 \
    || { cat "$out/tb_logic.compile.log" >&2; fail "tb_logic does not compile"; }
iverilog -g2012 -Wall -Wno-timescale -s tb_reset -o "$out/tb_reset.vvp" \
    benches/tb_reset.sv rtl/*.sv > "$out/tb_reset.compile.log" 2>&1 \
    || { cat "$out/tb_reset.compile.log" >&2; fail "tb_reset does not compile"; }

# run both
run() {
    local name=$1 figure=$2 status=0
    vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || status=$?
    grep -v "^$figure = " "$out/$name.log" || true
    ((status == 0)) || fail "$name stopped with status $status"
    [[ $(grep -cE "^$figure = [0-9]+$" "$out/$name.log") == 1 ]] || fail "$name printed no $figure"
}

run tb_logic failures
run tb_reset reset_unknowns

grep -E "^failures = " "$out/tb_logic.log"
grep -E "^reset_unknowns = " "$out/tb_reset.log"
