#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# track_test.sh: Icarus tracking and lock test of sq_logic
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

IVERILOG=${IVERILOG:-$(command -v /usr/local/bin/iverilog || command -v iverilog)}
VVP=${VVP:-$(dirname "$IVERILOG")/vvp}
# The testbench follows the package, so its timescale carries over to the logic.
SOURCES=(rtl/sq_pkg.sv tb/track_test.sv $(ls rtl/*.sv | grep -v '/sq_pkg\.sv$'))

mkdir -p build/rtl
"$IVERILOG" -g2012 -Wall -Wno-timescale -s track_test -o build/rtl/track_test.vvp "${SOURCES[@]}"
"$VVP" -n build/rtl/track_test.vvp | tee build/rtl/track_test.log

grep -q '^failures = [0-9][0-9]*$' build/rtl/track_test.log || { echo "track test did not finish"; exit 1; }
grep -q '^failures = 0$' build/rtl/track_test.log
