#!/usr/bin/env bash
# sequencer testbench in Icarus; prints failures = N
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/ss_seq_tb.vvp" rtl/ss_seq.sv tb/core_model.sv tb/ss_seq_tb.sv
vvp -n "$out/ss_seq_tb.vvp" | tee "$out/logic.log"

# a run that ends without its summary line has no figure
failures=$(sed -n 's/^summary: [0-9]* cases, \([0-9]*\) failures$/\1/p' "$out/logic.log")
if [ -z "$failures" ]; then
    echo "logic: the testbench ended without its summary" >&2
    exit 1
fi
echo "failures = $failures"
