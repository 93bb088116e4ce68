#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
build=${1:?usage: build_cosim.sh BUILD_DIR}
mkdir -p "$build"

compile() {
  iverilog -g2012 -Wall -I "$root/rtl" "$@" \
    "$root/rtl/ratrim_fsm_cosim.sv" "$root/rtl/ratrim_fsm.sv"
}

# FSM ALONE
compile -s ratrim_fsm_cosim -o "$build/ratrim_fsm.vvp"

# FSM AND TESTER
# ngspice can load only one Icarus engine per process, so the tester shares
# the FSM's vvp. The second variant adds a conversion without field.
compile -s ratrim_bench_cosim -o "$build/ratrim_bench.vvp" "$root/benches/tester.v"
compile -DTESTER_ZERO_FIELD -s ratrim_bench_cosim -o "$build/ratrim_bench_zero_field.vvp" \
  "$root/benches/tester.v"
compile -DTESTER_SUPPLY -s ratrim_bench_cosim -o "$build/ratrim_bench_supply.vvp" "$root/benches/tester.v"

# RADIX BENCH SEQUENCER
iverilog -g2012 -Wall -s radix_seq -o "$build/radix_seq.vvp" "$root/benches/radix_seq.v"

# BLOCK BENCH SEQUENCERS
iverilog -g2012 -Wall -s staircase_seq -o "$build/staircase_seq.vvp" "$root/benches/staircase_seq.v"
# The accumulator bench runs the radix sequence with passes of four trials.
iverilog -g2012 -Wall -s radix_seq -Pradix_seq.PASS_CYCLES=10 -o "$build/accumulator_seq.vvp" \
  "$root/benches/radix_seq.v"
