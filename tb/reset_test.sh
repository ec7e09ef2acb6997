#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# reset_test.sh: Icarus reset test of sq_logic
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

IVERILOG=${IVERILOG:-$(command -v /usr/local/bin/iverilog || command -v iverilog)}
VVP=${VVP:-$(dirname "$IVERILOG")/vvp}
# The testbench follows the package, so its timescale carries over to the logic.
SOURCES=(rtl/sq_pkg.sv tb/reset_test.sv $(ls rtl/*.sv | grep -v '/sq_pkg\.sv$'))

mkdir -p build/rtl
"$IVERILOG" -g2012 -Wall -Wno-timescale -s reset_test -o build/rtl/reset_test.vvp "${SOURCES[@]}"
"$VVP" -n build/rtl/reset_test.vvp | tee build/rtl/reset_test.log

grep -q '^reset_unknowns = [0-9][0-9]*$' build/rtl/reset_test.log || { echo "reset test did not finish"; exit 1; }
