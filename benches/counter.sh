#!/usr/bin/env bash
# Counter bench and reset test, both in Icarus.
set -euo pipefail
out=${SIGNOFF_DIR:-build/counter_tb}
mkdir -p "$out"

iverilog -g2012 -o "$out/bench" rtl/hp_counter.sv benches/counter_tb.sv
iverilog -g2012 -o "$out/reset" rtl/hp_counter.sv benches/counter_reset_tb.sv
vvp -n "$out/bench" | tee "$out/bench.log"
vvp -n "$out/reset" | tee "$out/reset.log"

grep -q '^failures = [0-9]' "$out/bench.log" || { echo "counter bench printed no failure count" >&2; exit 1; }
grep -q '^unknown_outputs = [0-9]' "$out/reset.log" || { echo "reset test printed no unknown count" >&2; exit 1; }
