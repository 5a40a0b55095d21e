#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
runtime=$work/platform
platform=$FLOW_HOME/platforms/ihp-sg13g2
base=ihp-sg13g2/sequencer/base
results=$work/results/$base
reports=$work/reports/$base
logs=$work/logs/$base
export NUM_CORES=2

rm -rf "$work"
mkdir -p "$runtime" "$work/sta"

# run-time platform files: tracks on the cells' grid (0.48 um sites, 3.78 um rows of nine 0.42 um tracks)
# on Metal1 to Metal5, and a global-route layer adjustment of 0.3
for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
  echo "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
done > "$runtime/make_tracks.tcl"
grep '^make_tracks TopMetal' "$platform/make_tracks.tcl" >> "$runtime/make_tracks.tcl"
sed 's/^\(set_global_routing_layer_adjustment .*\) 0\.05$/\1 0.3/' "$platform/fastroute.tcl" > "$runtime/fastroute.tcl"
if ! grep -q '^set_global_routing_layer_adjustment .* 0\.3$' "$runtime/fastroute.tcl"; then
  echo "flow: the platform's layer adjustment was not found" >&2
  exit 1
fi

# orfs to detailed route and extraction
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_RUNTIME="$runtime" \
     "$logs/6_report.log" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: orfs failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: orfs took $(( $(date +%s) - start )) s" >&2

# timing, one corner a session
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! SEQ_CORNER=$corner SEQ_LIB=$lib SEQ_ODB=$results/6_final.odb SEQ_SPEF=$results/6_final.spef \
       SEQ_SDC=$root/flow/sequencer.sdc SEQ_OUT=$work/sta \
       openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" > "$work/sta/$corner.log" 2>&1; then
    tail -n 20 "$work/sta/$corner.log" >&2
    echo "flow: timing at $corner failed" >&2
    exit 1
  fi
done

# reports for a signoff bench
if [ -n "${SIGNOFF_DIR:-}" ]; then
  for report in "$work/sta/"*.rpt "$reports/5_route_drc.rpt" "$reports/drt_antennas.log" \
                "$reports/6_finish.rpt" "$logs/5_2_route.log"; do
    if [ -f "$report" ]; then cp "$report" "$SIGNOFF_DIR/"; fi
  done
fi

PYTHONPATH=$root/python python3 -m fosse_chop.flow \
  --setup "$work/sta/setup_slow.rpt" --hold "$work/sta/hold_fast.rpt" \
  --drc "$reports/5_route_drc.rpt" --antenna "$reports/drt_antennas.log" \
  --unrouted "$work/sta/unrouted.rpt" --route-log "$logs/5_2_route.log"
