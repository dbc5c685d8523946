#!/usr/bin/env bash
# wake_seq through the stock flow to routing, then each timing corner alone
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/wake_seq/base
reports=$work/reports/ihp-sg13g2/wake_seq/base
logs=$work/logs/ihp-sg13g2/wake_seq/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

# Stock flow
# Every file that it writes goes under WORK_HOME.
export NUM_CORES=2
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# Timing at each corner, one session a corner
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! LIBERTY=$lib RESULTS=$results openroad -no_init -no_splash -exit "$root/flow/corner.tcl" \
      > "$work/corner_$corner.log" 2>&1; then
    tail -n 20 "$work/corner_$corner.log"
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

python3 "$root/flow/figures.py" \
  --route-log "$logs/5_2_route.log" \
  --finish-report "$reports/6_finish.rpt" \
  --corner slow "$work/corner_slow.log" \
  --corner fast "$work/corner_fast.log"
