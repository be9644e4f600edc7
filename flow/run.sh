#!/bin/sh
# Sequencer through the stock flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Stop on a missing tool or kit file
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing"; exit 1; }
done
test -f "$flow_home/Makefile" || { echo "flow: no Makefile in $flow_home"; exit 1; }
test -d "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" || { echo "flow: no ihp-sg13g2 kit under $PDK_ROOT"; exit 1; }

# Start from an empty work area, so no step is taken from an earlier run
orfs="$work/orfs"
rm -rf "$orfs"
mkdir -p "$orfs"
log="$work/flow.log"
: > "$log"

# Run the flow step by step on two threads
start=$(date +%s)
for step in synth floorplan place cts route finish; do
  echo "flow: $step"
  if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
      NUM_CORES=2 "$step" >>"$log" 2>&1; then
    tail -n 30 "$log"
    echo "flow: $step failed, see $log"
    exit 1
  fi
done
echo "flow: finished in $(( $(date +%s) - start )) s"

results="$orfs/results/ihp-sg13g2/fg_check_seq/base"
reports="$orfs/reports/ihp-sg13g2/fg_check_seq/base"
logs="$orfs/logs/ihp-sg13g2/fg_check_seq/base"

# Time the final design one corner at a time
# RC moves about 11% from nominal toward each corner.
lib_dir="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
for corner in slow fast; do
  case $corner in
    slow) lib="$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib"; rc=1.11 ;;
    fast) lib="$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib"; rc=0.89 ;;
  esac
  echo "flow: timing at $corner"
  if ! (cd "$work" && STA_ODB="$results/6_final.odb" STA_SDC="$root/flow/constraint.sdc" STA_LIB="$lib" \
      STA_RC_FACTOR=$rc STA_RULES="$flow_home/platforms/ihp-sg13g2/rcx_patterns.rules" \
      STA_SPEF="$work/final_$corner.spef" \
      openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl") >"$work/sta_$corner.rpt" 2>&1; then
    tail -n 20 "$work/sta_$corner.rpt"
    echo "flow: timing at $corner failed"
    exit 1
  fi
done

# Print the figures
python3 "$root/flow/parse.py" --slow "$work/sta_slow.rpt" --fast "$work/sta_fast.rpt" \
  --route "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" --final-log "$logs/6_report.log"
