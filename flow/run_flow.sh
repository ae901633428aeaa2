#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# SETUP
export EURVANE_ROOT=$PWD
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# Yosys's abc hangs where TMPDIR is long or TERM is unset.
export TMPDIR=/tmp TERM=${TERM:-dumb}
work=$EURVANE_ROOT/build/flow
platform_path=sky130hd/eurvane_cal/base
results=$work/results/$platform_path
reports=$work/reports/$platform_path
logs=$work/logs/$platform_path

fail() {
  echo "flow: $1" >&2
  exit 1
}

# STOCK FLOW
# Every run starts empty so that no report of an earlier run is read.
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$EURVANE_ROOT/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish > "$work/make.log" 2>&1 \
  || { tail -n 40 "$work/make.log" >&2; fail "the stock flow failed (build/flow/make.log)"; }

for file in 6_final.odb 6_final.spef 6_final.gds; do
  test -s "$results/$file" || fail "no $file"
done

# TIMING
SLOW_LIB=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$EURVANE_ROOT/flow/config.mk" print-SLOW_LIB_FILES | sed -n "s/^SLOW_LIB_FILES: //p")
FAST_LIB=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$EURVANE_ROOT/flow/config.mk" print-FAST_LIB_FILES | sed -n "s/^FAST_LIB_FILES: //p")
test -s "$SLOW_LIB" && test -s "$FAST_LIB" || fail "the corner Liberty files are missing"

for corner in slow fast; do
  case $corner in
    slow) liberty=$SLOW_LIB ;;
    fast) liberty=$FAST_LIB ;;
  esac
  CORNER=$corner LIBERTY=$liberty ODB=$results/6_final.odb SPEF=$results/6_final.spef \
    SDC=$EURVANE_ROOT/flow/eurvane_cal.sdc SLACK_REPORT=$work/slack_$corner.rpt \
    openroad -no_init -no_splash -exit flow/slack.tcl > "$work/slack_$corner.log" 2>&1 \
    || { tail -n 20 "$work/slack_$corner.log" >&2; fail "the $corner timing run failed"; }
done

# FIGURES
python3 flow/flow_figures.py --slack "$work/slack_slow.rpt" "$work/slack_fast.rpt" --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" > "$work/figures.txt" || fail "unreadable reports"
cat "$work/figures.txt"
