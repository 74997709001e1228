#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

work=${SIGNOFF_DIR:-}
if [[ -z $work ]]; then
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

# the testbench goes first so that the RTL takes its timescale
iverilog -g2012 -Wall -Wno-timescale -s wesel_seq_tb -o "$work/wesel_seq_tb.vvp" \
  benches/seq/wesel_seq_tb.sv rtl/wesel_seq.sv
vvp -n "$work/wesel_seq_tb.vvp" | tee "$work/seq.log"

for figure in failures x_outputs; do
  if ! grep -Eq "^$figure = [0-9]+$" "$work/seq.log"; then
    echo "no $figure line in the simulation output" >&2
    exit 1
  fi
done
