#!/usr/bin/env bash
# Self-test controller benches, run from the project's root: benches/bist.sh bist|bist_reset
set -euo pipefail

bench="${1:-}"
work="${SIGNOFF_DIR:-build/$bench}"
mkdir -p "$work"
log="$work/$bench.log"

fail() {
  echo "$bench: $*" >&2
  exit 1
}

case "$bench" in
  bist)
    verilator --lint-only -Wall rtl/bist_marchc.sv >"$work/lint.log" 2>&1 \
      || { cat "$work/lint.log" >&2; fail "the controller is not lint-clean"; }
    # The testbench reads none of the model's analog figures, so unused signals are not errors in
    # this build. The model's access delay is never zero.
    verilator --binary --timing --no-sched-zero-delay -Wall -Wno-UNUSEDSIGNAL -j 2 --timescale 1ns/1ps \
      --x-initial unique --x-assign unique -Mdir "$work/obj" --top-module bist_tb \
      rtl/bist_marchc.sv model/sram16x16_rnm.sv benches/bist_tb.sv >"$work/build.log" 2>&1 \
      || { cat "$work/build.log" >&2; fail "the testbench does not build"; }
    run=("$work/obj/Vbist_tb" +verilator+seed+7 +verilator+rand+reset+2 +verilator+quiet)
    figure="failures"
    ;;
  bist_reset)
    iverilog -g2012 -o "$work/bist_reset.vvp" benches/bist_reset_tb.sv rtl/bist_marchc.sv \
      >"$work/build.log" 2>&1 || { cat "$work/build.log" >&2; fail "the testbench does not build"; }
    run=(vvp -n "$work/bist_reset.vvp")
    figure="unknown_outputs"
    ;;
  *)
    fail "usage: benches/bist.sh bist|bist_reset"
    ;;
esac

status=0
"${run[@]}" >"$log" 2>&1 || status=$?
cat "$log"
[ "$status" -eq 0 ] || fail "the simulation exited with status $status"

# every case printed its line, and the figure comes last
if [ "$bench" = bist ]; then
  cases=$(sed -n 's/^bist: \([0-9][0-9]*\) cases$/\1/p' "$log")
  [ -n "$cases" ] || fail "no case count in the log"
  names=$(grep '^case ' "$log" | cut -d: -f1 | sort -u | wc -l)
  [ "$names" -eq "$cases" ] || fail "only $names of $cases cases printed a result"
fi
last=$(grep -E '^[a-z_]+ = ' "$log" | tail -n 1)
[[ "$last" =~ ^$figure\ =\ [0-9]+$ ]] || fail "the last figure line is not '$figure = N'"
