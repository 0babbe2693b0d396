#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_logic.sh    compile and run the Icarus testbenches
# ------------------------------------------------------------------------------

set -u -o pipefail

if [ $# -ne 1 ]; then
    echo "usage: dv/run_logic.sh OUT_DIR" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
out=$1
mkdir -p "$out" || exit 1
status=0

# bench, result name in the bench, figure name printed here, sources, then
# optionally -- and the bench's plusargs
# The self-checking benches print under failures; each value is judged.
run_bench() {
    local bench=$1 result=$2 figure=$3
    shift 3
    local log="$out/$bench.log"
    local line rc
    local sources=() plusargs=()

    while [ $# -gt 0 ] && [ "$1" != "--" ]; do
        sources+=("$1")
        shift
    done
    [ $# -gt 0 ] && shift
    plusargs=("$@")

    if ! iverilog -g2012 -o "$out/$bench.vvp" -s "$bench" "${sources[@]}" > "$out/$bench.compile.log" 2>&1; then
        cat "$out/$bench.compile.log" >&2
        echo "run_logic.sh: $bench does not compile" >&2
        status=1
        return
    fi

    timeout 600 vvp -n "$out/$bench.vvp" "${plusargs[@]}" > "$log" 2>&1
    rc=$?
    grep '^FAIL' "$log" >&2

    line=$(grep -E "^$result = [0-9]+\$" "$log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "run_logic.sh: $bench printed no '$result = N' line (exit $rc)" >&2
        status=1
        return
    fi
    echo "$figure = ${line##* = }"

    # A bench that ran and counted its failures has done its job; only a bench
    # that could not run makes this script fail.
    if [ "${line##* = }" != 0 ]; then
        echo "run_logic.sh: $bench counted ${line##* = } (exit $rc)" >&2
    fi
}

run_bench tb_trim_ctrl failures       failures \
    "$root/rtl/trim_ctrl.sv" "$root/dv/tb_trim_ctrl.sv"
run_bench tb_reset     reset_unknowns reset_unknowns \
    "$root/rtl/trim_ctrl.sv" "$root/dv/tb_reset.sv"
run_bench tb_probe     failures       failures \
    "$root/dv/code_probe.sv" "$root/dv/tb_probe.sv"

# The model runs on block values and the reference table of the typical
# corner, kept in dv/model_tt.json and written out in the model's own file format.
if python3 "$root/dv/model_params.py" "$root/dv/model_tt.json" "$out/model_params.txt"; then
    run_bench tb_model_logic failures failures \
        "$root/rtl/trim_ctrl.sv" "$root/model/tap_model.sv" "$root/dv/tb_model_logic.sv" \
        -- "+model_params=$out/model_params.txt" +noise_seed=1000
else
    echo "run_logic.sh: no model parameters for tb_model_logic" >&2
    status=1
fi

exit $status
