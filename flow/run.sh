#!/usr/bin/env bash
# Stock flow of the logic and its routed timing

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [[ -z $work ]]; then
  echo "flow: name a work folder or set SIGNOFF_DIR" >&2
  exit 1
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/slicesteer_logic/base
logs=$work/logs/sky130hd/slicesteer_logic/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
start=$SECONDS

# Run the stock flow
# Yosys's abc can hang under a long TMPDIR, so it gets /tmp.
echo "flow: running the stock flow in $work" >&2
if ! TMPDIR=/tmp SLICESTEER_ROOT=$root make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# Read the detailed router's violations
violations=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
if [[ -z $violations ]]; then
  echo "flow: no violation count in $logs/5_2_route.log" >&2
  exit 1
fi

# Time the routed design at each corner, one Liberty file at a time
# Slack counts at the three sign-off corners. The clock-to-output of every
# corner is held to the delays that the tone and function benches simulate.
setup=""
hold=""
for corner in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 tt_025C_1v80 ff_100C_1v95; do
  echo "flow: timing at $corner" >&2
  report=$work/timing_$corner.log
  if ! TIMING_LIBERTY=$liberty/sky130_fd_sc_hd__$corner.lib TIMING_RESULTS=$results \
      TIMING_SDC=$root/flow/constraint.sdc openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$report" 2>&1; then
    tail -n 20 "$report" >&2
    echo "flow: timing failed at $corner, see $report" >&2
    exit 1
  fi
  read -r corner_setup corner_hold < <(awk '$1 == "timing" && $2 == "slack" {print $3, $4}' "$report")
  read -r fastest slowest < <(awk '$1 == "timing" && $2 == "clock_to_output" {print $3, $4}' "$report")
  read -r cells registers < <(awk '$1 == "timing" && $2 == "cells" {print $3, $4}' "$report")
  number='^-?[0-9]+\.[0-9]+$'
  if ! [[ ${corner_setup:-} =~ $number && ${corner_hold:-} =~ $number && ${fastest:-} =~ $number && ${slowest:-} =~ $number ]]; then
    echo "flow: no slack or clock-to-output in $report" >&2
    exit 1
  fi
  case $corner in
    ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95)
      echo "* $corner: setup slack $corner_setup ns, hold slack $corner_hold ns (5 % derate); clk to d/db $fastest to $slowest ns"
      setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN {print (a < b) ? a : b}')
      hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN {print (a < b) ? a : b}')
      ;;
    *)
      echo "* $corner: clk to d/db $fastest to $slowest ns"
      ;;
  esac
done

# Hold the routed clock-to-output to the benches' delays
if ! PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" python3 -m slicesteer.logic_delays check "$work" \
    --include "$root/benches/logic_delays.inc"; then
  echo "flow: the benches' logic delays do not hold the routed logic, see above" >&2
  exit 1
fi

echo "* $cells cells, $registers of them registers; flow and timing took $((SECONDS - start)) s"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
