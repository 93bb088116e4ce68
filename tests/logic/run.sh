#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${1:-$(mktemp -d)}
mkdir -p "$build"

passed=0
failed=0

# TABLE UP TO DATE
python3 "$root/scripts/gen_angle_table.py" --output "$build/ratrim_angle_table.svh"
if cmp -s "$build/ratrim_angle_table.svh" "$root/rtl/ratrim_angle_table.svh"; then
  passed=$((passed + 1))
else
  echo "FAIL: rtl/ratrim_angle_table.svh differs from scripts/gen_angle_table.py"
  failed=$((failed + 1))
fi

# BENCH SOURCES UP TO DATE
python3 "$root/scripts/gen_sources.py" --output-dir "$build"
for source in clock.inc square.inc; do
  if cmp -s "$build/$source" "$root/benches/$source"; then
    passed=$((passed + 1))
  else
    echo "FAIL: benches/$source differs from scripts/gen_sources.py"
    failed=$((failed + 1))
  fi
done

# BENCHES
run_bench() {
  bench=$1
  shift
  iverilog -g2012 -Wall -I "$root/rtl" -I "$root/tests/logic" -o "$build/$bench.vvp" "$@" "$root/rtl/ratrim_fsm.sv"
  vvp -n "$build/$bench.vvp" > "$build/$bench.log" 2>&1 || true
  cat "$build/$bench.log"
  summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/$bench.log" | tail -n 1 || true)
  if [ -z "$summary" ]; then
    echo "FAIL: $bench printed no summary"
    failed=$((failed + 1))
    return
  fi
  passed=$((passed + $(echo "$summary" | cut -d' ' -f1)))
  failed=$((failed + $(echo "$summary" | cut -d' ' -f3)))
}

run_bench tb_ratrim_fsm "$root/tests/logic/tb_ratrim_fsm.sv"
run_bench tb_ratrim_reset "$root/tests/logic/tb_ratrim_reset.sv"
run_bench tb_ratrim_tester -DTESTER_ZERO_FIELD "$root/tests/logic/tb_ratrim_tester.sv" \
  "$root/rtl/ratrim_fsm_cosim.sv" "$root/benches/tester.v"
run_bench tb_ratrim_tester_angle "$root/tests/logic/tb_ratrim_tester_angle.sv" \
  "$root/rtl/ratrim_fsm_cosim.sv" "$root/benches/tester.v"

echo "logic: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
