#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# build_cosim.sh    compile trim_cosim for ngspice d_cosim
# ------------------------------------------------------------------------------

set -eu -o pipefail

if [ $# -ne 1 ]; then
    echo "usage: dv/build_cosim.sh OUT_DIR" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

# The shim loads one top module, so name it
iverilog -g2012 -s trim_cosim -o "$out/trim_cosim.vvp" \
    "$root/rtl/trim_ctrl.sv" "$root/dv/code_probe.sv" "$root/dv/trim_cosim.sv"

# ngspice lowers the case of the sim_args path before the shim opens it
case "$out" in
    *[A-Z]*) echo "build_cosim.sh: $out has capitals, which a d_cosim sim_args path loses" >&2 ;;
esac

echo "built $out/trim_cosim.vvp"
