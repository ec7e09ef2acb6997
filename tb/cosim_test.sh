#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# cosim_test.sh: Icarus test of the d_cosim shim of sq_logic
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

IVERILOG=${IVERILOG:-$(command -v /usr/local/bin/iverilog || command -v iverilog)}
VVP=${VVP:-$(dirname "$IVERILOG")/vvp}
# The shim's timescale carries over to the logic, as in the rtl build.
SOURCES=(tb/cosim/sq_logic_cosim.sv rtl/sq_pkg.sv $(ls rtl/*.sv | grep -v '/sq_pkg\.sv$') tb/cosim_test.sv)
SHIM_ARGS=(+warm +nulltrim +band=7 +dac=52 +trim=2 +sd=32 +bitcount=4 +flush=2 +firstbit=4 +balance=8)

mkdir -p build/rtl
"$IVERILOG" -g2012 -Wall -Wno-timescale -s cosim_test -o build/rtl/cosim_test.vvp "${SOURCES[@]}"

# one run a case, each with its own log
failed=0
run_case() {
  local name=$1
  shift
  local log=build/rtl/cosim_test_$name.log
  "$VVP" -n build/rtl/cosim_test.vvp "${SHIM_ARGS[@]}" "$@" > "$log"
  grep -v '^sq_trace ' "$log" | sed "s/^/$name: /"
  if ! grep -q '^failures = 0$' "$log"; then
    grep -q '^failures = [0-9][0-9]*$' "$log" || echo "$name: cosim test did not finish"
    failed=$((failed + 1))
  fi
}

run_case even      +pattern=8 +frac=19 +trace
run_case early9    +pattern=9 +frac=40
run_case early10   +pattern=10
run_case late7     +pattern=7
run_case late6     +pattern=6
run_case held      +held
rm -f build/rtl/cosim_test.trace
run_case tracefile +pattern=8 +frac=19 +tracefilebuild/rtl/cosim_test.trace

# trace: one line a clk_logic cycle in the documented form
trace=build/rtl/cosim_test_even.log
pattern='^sq_trace t=[0-9]+ state=(idle|null_lock|null_trim|acquire|track|fail) sd=[0-9]+ early=[01] acc=[0-9]+ locked=[01] cal_fail=[01]$'
lines=$(grep -c '^sq_trace ' "$trace" || true)
good=$(grep -cE "$pattern" "$trace" || true)
if [ "$lines" -lt 400 ] || [ "$good" -ne "$lines" ] \
   || ! grep -qE '^sq_trace t=[0-9]+ state=null_lock sd=32 ' "$trace" \
   || ! grep -qE '^sq_trace t=[0-9]+ state=track sd=45 .* locked=1 ' "$trace"; then
  echo "trace: $good of $lines lines in the documented form"
  failed=$((failed + 1))
fi

# the trace file of +tracefile holds the same lines as standard output under +trace
if ! [ -s build/rtl/cosim_test.trace ] \
   || ! cmp -s build/rtl/cosim_test.trace <(grep '^sq_trace ' "$trace"); then
  echo "trace file: missing or not the same lines as the trace on standard output"
  failed=$((failed + 1))
fi

echo "failures = $failed"
[ "$failed" -eq 0 ]
