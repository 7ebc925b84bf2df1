#!/usr/bin/env bash
# Decoder bench
set -euo pipefail

# Work in the run folder when signoff gives one
work=${SIGNOFF_DIR:-build/decoder}
mkdir -p "$work"

echo "decoder bench: compiling rtl/decoder.sv with Icarus"
iverilog -g2012 -o "$work/decoder_tb.vvp" rtl/decoder.sv tb/decoder_tb.sv

echo "decoder bench: running 256 codes and two resets"
vvp -n "$work/decoder_tb.vvp" > "$work/decoder_tb.log"
sed 's/^/  /' "$work/decoder_tb.log" | grep -v ' = ' || true

# Refuse a run that did not finish
grep -q '^decoder bench done$' "$work/decoder_tb.log" || { echo "decoder bench: the testbench did not finish" >&2; exit 1; }
for figure in failures unknown_after_reset; do
  grep -E "^$figure = [0-9]+$" "$work/decoder_tb.log" || { echo "decoder bench: no $figure line" >&2; exit 1; }
done
