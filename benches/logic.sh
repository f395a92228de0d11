#!/usr/bin/env bash
# logic bench: trim_sar around the trim loop model in Verilator, and the Icarus reset test
set -u -o pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
seeds="1 2 3 4"

mkdir -p "$work"
cd "$work" || exit 1

fail() {
  echo "logic: $*"
  exit 1
}

# Verilator build
# Optimisation is off because the bench runs for milliseconds and the C++ build dominates.
rm -rf verilator
verilator --binary --timing -j 1 --timescale 1ns/1ps \
  --x-assign unique --x-initial unique --x-initial-edge \
  -Wall -Wno-PINCONNECTEMPTY -Wno-PROCASSINIT \
  --top-module logic_bench -Mdir verilator \
  -MAKEFLAGS 'OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0' \
  "$root/rtl/trim_sar.sv" "$root/rtl/model/trim_loop.sv" "$root/tb/logic_bench.sv" \
  > verilator_build.log 2>&1 || { tail -n 30 verilator_build.log; fail "Verilator build failed"; }
[ -x verilator/Vlogic_bench ] || fail "Verilator build left no binary"
if grep -q -- '-march' verilator_build.log; then
  fail "the C++ build was given -march"
fi

# Verilator runs
total=0

run_bench() {
  local label=$1
  shift
  local log=bench_$label.log
  verilator/Vlogic_bench "$@" > "$log" 2>&1 || { tail -n 20 "$log"; fail "$label: the bench stopped with an error"; }
  local count
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  [ -n "$count" ] || fail "$label: no failure count in $log"
  grep '^FAIL ' "$log" | sed "s/^/$label: /"
  echo "$label: $(grep -c '^case ' "$log") cases, $count failed"
  total=$((total + count))
}

run_bench main +group=main +verilator+seed+1 +verilator+rand+reset+2
for order in vdig_first vcc_first; do
  for seed in $seeds; do
    run_bench "powerup_${order}_seed$seed" +group=powerup +order=$order +verilator+seed+$seed +verilator+rand+reset+2
  done
done

# The power-up cases mean nothing if every seed gives the same start state
states=$(grep -h '^initial registers' bench_powerup_*.log | sort -u | wc -l)
[ "$states" -ge 2 ] || fail "every power-up run started from the same register state"
echo "power-up runs started from $states different register states"

# Icarus reset test
iverilog -g2012 -o reset_test.vvp "$root/rtl/trim_sar.sv" "$root/tb/reset_test.sv" \
  > icarus_build.log 2>&1 || { cat icarus_build.log; fail "Icarus build failed"; }
vvp -n reset_test.vvp > reset_test.log 2>&1 || { tail -n 20 reset_test.log; fail "the reset test stopped with an error"; }
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' reset_test.log)
[ -n "$unknown" ] || fail "no unknown_outputs count in reset_test.log"
grep -E '^(unknown outputs|registers unknown|search ended)' reset_test.log

echo "failures = $total"
echo "unknown_outputs = $unknown"
