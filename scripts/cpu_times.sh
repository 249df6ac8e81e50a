#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# cpu_times.sh  ·  CPU time of each bench at typical, one at a time on one core
# ------------------------------------------------------------------------------
#
# Each bench runs alone, so that no other run shares the machine's caches, and
# /usr/bin/time counts the bench's children (ngspice, Icarus, the scripts).
# The table goes to build/cpu_times.md. The offset bench runs its 16 samples, and
# linearity runs at slow_hot, the only corner of its row. The exit column is that
# of signoff sim, which is not zero when a row is missed; any such run makes the
# script fail at the end, after the whole table.

set -euo pipefail
cd "$(dirname "$0")/.."
config=signoff/furl.toml
benches=(capbank null match tuning servo hold comparator offset tune gain txloss linearity search calibration rejection agreement logic reset flow slice)

command -v /usr/bin/time >/dev/null || { echo "error: /usr/bin/time is not installed" >&2; exit 1; }
mkdir -p build/cpu_times
status=0
table=build/cpu_times.md
{
  echo "| bench | corner | user s | system s | CPU s | wall s | exit |"
  echo "|---|---|---|---|---|---|---|"
} > "$table"

for bench in "${benches[@]}"; do
  case $bench in
    logic|reset|flow) corner=() ; where=none ;;
    linearity)   corner=(--corner slow_hot) ; where=slow_hot ;;
    *)           corner=(--corner tt) ; where=tt ;;
  esac
  /usr/bin/time -o "build/cpu_times/$bench" -f "%U %S %e" \
    signoff sim "$config" "$bench" "${corner[@]}" --out "build/cpu_times/run_$bench" -j 1 \
    > "build/cpu_times/$bench.log" 2>&1 && code=0 || code=$?
  [ "$code" = 0 ] || status=1
  read -r user system wall < <(tail -n 1 "build/cpu_times/$bench")
  cpu=$(python3 -c "print(f'{$user + $system:.1f}')")
  echo "| $bench | $where | $user | $system | $cpu | $wall | $code |" | tee -a "$table"
done
exit $status
