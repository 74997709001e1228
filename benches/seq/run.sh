#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

width=${1:-8}
if [[ $width != 8 && $width != 10 ]]; then
  echo "usage: run.sh [8|10]" >&2
  exit 2
fi
name=seq
[[ $width == 8 ]] || name=seq$width

work=${SIGNOFF_DIR:-}
if [[ -z $work ]]; then
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

# the testbench goes first so that the RTL takes its timescale
iverilog -g2012 -Wall -Wno-timescale -s wesel_seq_tb -Pwesel_seq_tb.WIDTH="$width" \
  -o "$work/wesel_${name}_tb.vvp" benches/seq/wesel_seq_tb.sv rtl/wesel_seq.sv
vvp -n "$work/wesel_${name}_tb.vvp" | tee "$work/$name.log"

for figure in failures x_outputs; do
  if ! grep -Eq "^$figure = [0-9]+$" "$work/$name.log"; then
    echo "no $figure line in the simulation output" >&2
    exit 1
  fi
done
