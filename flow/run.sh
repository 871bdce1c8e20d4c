#!/usr/bin/env bash
# Sequencer through the kit's OpenROAD flow, then timed at each corner alone
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
platform=ihp-sg13g2
libs=$FLOW_HOME/platforms/$platform/lib
results=$work/results/$platform/yarrin_sequencer/base
logs=$work/logs/$platform/yarrin_sequencer/base

fail() {
  echo "flow: $1" >&2
  [[ -f ${2:-} ]] && tail -n 20 "$2" >&2
  exit 1
}

# Fresh run, with the tools' own settings kept out of the user's home
rm -rf "$work"
mkdir -p "$work/home" "$work/runtime"
chmod 700 "$work/runtime"
export HOME=$work/home XDG_RUNTIME_DIR=$work/runtime

# Synthesis to final report, both corners repaired together
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 finish) > "$work/flow.log" 2>&1 \
  || fail "the flow stopped, see $work/flow.log" "$work/flow.log"

# Routed timing, one corner per session
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LIB_FILE=$lib ODB_FILE=$results/6_final.odb SPEF_FILE=$results/6_final.spef \
    SDC_PATH=$root/flow/yarrin_sequencer.sdc REPORT_FILE=$work/timing_$corner.rpt \
    openroad -no_init -exit -threads 1 "$root/flow/corner_timing.tcl" > "$work/timing_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed, see $work/timing_$corner.log" "$work/timing_$corner.log"
  # A name that matches nothing in the SDC is only a warning, and leaves its paths untimed
  ! grep -E '^\[WARNING|^Warning' "$work/timing_$corner.log" >&2 \
    || fail "the $corner corner's timing has warnings, see $work/timing_$corner.log"
done

cd "$root"
.venv/bin/python -m yarrin.flowreport --route "$logs/5_2_route.json" \
  --slow "$work/timing_slow.rpt" --fast "$work/timing_fast.rpt"
