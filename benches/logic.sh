#!/bin/bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/decoder_tb.vvp" benches/decoder_tb.sv rtl/decoder.sv
vvp -n "$out/decoder_tb.vvp" | tee "$out/decoder_tb.log"

# a run cut short prints no summary, and must not pass as zero failures
for figure in failures vectors reset_unknowns; do
    if ! grep -Eq "^$figure = [0-9]+$" "$out/decoder_tb.log"; then
        echo "$figure missing from the testbench output" >&2
        exit 1
    fi
done
