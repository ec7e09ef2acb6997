#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# follow.sh: one bench at one corner through signoff sim, shown as it runs
# ------------------------------------------------------------------------------
# usage: follow.sh CONFIG BENCH CORNER ROW...
# Exits 0 when the bench ran and every listed row that signoff printed is met.
set -uo pipefail
config=$1 bench=$2 corner=$3
shift 3
rows=("$@")

out=build/follow/$bench-$corner
log=$out/spec/$bench/$corner/command.log
summary=build/follow/$bench-$corner.txt
mkdir -p build/follow

echo "signoff sim $config $bench --corner $corner (runs in $out)"
signoff sim "$config" "$bench" --corner "$corner" --out "$out" > "$summary" 2>&1 &
pid=$!

# the bench's own lines as they come, each run's start and end among them
while [ ! -f "$log" ] && kill -0 "$pid" 2>/dev/null; do sleep 2; done
if [ -f "$log" ]; then
  tail -n +1 -f --pid="$pid" "$log"
fi
wait "$pid"
status=$?

echo
echo "---- signoff sim, $bench at $corner (exit $status)"
cat "$summary"

# rows not measured yet, with their reasons from signoff/pending
echo
echo "---- not measured yet"
unmeasured=0
while read -r row; do
  reason=$(awk -v key="soar_quad:spec:$row" '$1 == key { $1 = ""; sub(/^ +/, ""); print }' signoff/pending)
  echo "$row: ${reason:-no pending row gives a reason}"
  unmeasured=$((unmeasured + 1))
done < <(sed -n 's/^row \([a-z_]*\), not measured.*/\1/p' "$summary")
[ "$unmeasured" -eq 0 ] && echo "nothing"

# the listed rows decide
printed=0
failed=0
for row in "${rows[@]}"; do
  line=$(grep "^row $row, " "$summary" || true)
  [ -z "$line" ] && continue
  printed=$((printed + 1))
  case "$line" in
    "row $row, met"*) ;;
    *) failed=$((failed + 1)) ;;
  esac
done
echo
if [ "$printed" -eq 0 ]; then
  echo "---- none of the rows ${rows[*]} was printed: the bench did not run to its figures"
  exit 1
fi
if [ "$failed" -ne 0 ]; then
  echo "---- $failed of the rows ${rows[*]} not met"
  exit 1
fi
echo "---- rows ${rows[*]} met where printed"
