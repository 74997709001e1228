#!/usr/bin/env bash
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

width=${1:-8}
if [[ $width != 8 && $width != 10 ]]; then
  echo "usage: run.sh [8|10]" >&2
  exit 2
fi
default_out=build/flow
[[ $width == 8 ]] || default_out=build/flow$width

root=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$default_out}")
work=$out/orfs
tcl=$out/tcl
cores=2
rm -rf "$work" "$tcl"
mkdir -p "$work" "$tcl"

# The platform's tracks miss the cell grid, so Metal1 to Metal5 take the site width (0.48) across
# and a ninth of the row height (0.42) up. Global routing also gives up 30% of each layer's capacity,
# not the platform's 5%, to spread the wires for the detailed router.
cat > "$tcl/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL
cat > "$tcl/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_TCL_DIR="$tcl"
  WESEL_ROOT="$root" SEQUENCER_WIDTH="$width" NUM_CORES=$cores)

# flow
start=$(date +%s)
if ! "${orfs[@]}" > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "flow: ORFS failed, see $out/flow.log" >&2
  exit 1
fi
seconds=$(( $(date +%s) - start ))
echo "flow: $seconds s wall on $cores cores" | tee "$out/wall_time.txt" >&2

# figures, one corner a session
for corner in slow fast; do
  if ! FIGURES_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" \
      RUN_LOG_NAME_STEM=figures_$corner > "$out/figures_$corner.log" 2>&1; then
    tail -n 30 "$out/figures_$corner.log" >&2
    echo "flow: timing at $corner failed" >&2
    exit 1
  fi
done

reports=$work/reports/ihp-sg13g2/wesel_seq/base
read_figure() {
  local value
  value=$(awk -v name="$1" '$1 == name { print $2 }' "$reports/figures_$2.txt" 2>/dev/null)
  if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]; then
    echo "flow: no $1 for the $2 corner" >&2
    exit 1
  fi
  echo "$value"
}

slow_setup=$(read_figure setup_slack slow)
fast_setup=$(read_figure setup_slack fast)
slow_hold=$(read_figure hold_slack slow)
fast_hold=$(read_figure hold_slack fast)
antennas=$(read_figure antenna_violations slow)
setup=$(printf '%s\n' "$slow_setup" "$fast_setup" | sort -g | head -n 1)
hold=$(printf '%s\n' "$slow_hold" "$fast_hold" | sort -g | head -n 1)

# the detailed router's own count
if ! drc=$(python3 "$root/flow/route_drc.py" "$work/logs/ihp-sg13g2/wesel_seq/base/5_2_route.json"); then
  echo "flow: no routing violation count" >&2
  exit 1
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $(( drc + antennas ))"
