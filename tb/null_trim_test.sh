#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# null_trim_test.sh: Icarus null lock and null trim test of sq_logic
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

IVERILOG=${IVERILOG:-$(command -v /usr/local/bin/iverilog || command -v iverilog)}
VVP=${VVP:-$(dirname "$IVERILOG")/vvp}
# The testbench follows the package, so its timescale carries over to the logic.
SOURCES=(rtl/sq_pkg.sv tb/null_trim_test.sv $(ls rtl/*.sv | grep -v '/sq_pkg\.sv$'))

mkdir -p build/rtl
"$IVERILOG" -g2012 -Wall -Wno-timescale -s null_trim_test -o build/rtl/null_trim_test.vvp "${SOURCES[@]}"
"$VVP" -n build/rtl/null_trim_test.vvp | tee build/rtl/null_trim_test.log

grep -q '^failures = [0-9][0-9]*$' build/rtl/null_trim_test.log || { echo "null trim test did not finish"; exit 1; }
grep -q '^failures = 0$' build/rtl/null_trim_test.log
