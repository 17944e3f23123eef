#!/usr/bin/env bash
# wts_ctrl flow bench
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
lib_dir=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/wts_ctrl/base
reports=$work/reports/sky130hd/wts_ctrl/base
logs=$work/logs/sky130hd/wts_ctrl/base

fail() { echo "flow: $*" >&2; exit 1; }

# Clean folder
echo "flow: cleaning build/flow"
rm -rf "$work"
mkdir -p "$work"

# Stock flow, one line for each step
echo "flow: running ORFS on sky130hd (log in build/flow/flow.log)"
start=$(date +%s)
if ! make -C "$work" -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    2>&1 | tee "$work/flow.log" | sed -un 's|^.*/flow\.sh \([0-9][^ ]*\) .*$|flow: step \1|p'; then
  tail -30 "$work/flow.log" >&2
  fail "ORFS failed"
fi
elapsed=$(( $(date +%s) - start ))
echo "flow: ORFS finished in $(( elapsed / 60 )) min $(( elapsed % 60 )) s"

# Files of the routed layout
# The router's report is empty when it leaves no violation, so it only has to exist.
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log" "$logs/6_report.log"; do
  [ -s "$file" ] || fail "missing ${file#$root/}"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "missing ${reports#$root/}/5_route_drc.rpt"

# Size
area=$(sed -n 's/^Design area \([0-9.]*\) um^2 \([0-9]*\)% utilization\.$/\1 um^2 at \2 %/p' "$logs/6_report.log" | tail -1)
[ -n "$area" ] && echo "flow: design area $area"

# Routed timing, one corner at a time
setup=""; hold=""
for corner in slow:sky130_fd_sc_hd__ss_100C_1v60 fast:sky130_fd_sc_hd__ff_n40C_1v95; do
  name=${corner%%:*}
  echo "flow: timing the routed layout at $name (${corner#*:})"
  log=$work/sta_$name.log
  WTS_ODB=$results/6_final.odb WTS_SPEF=$results/6_final.spef WTS_LIB=$lib_dir/${corner#*:}.lib \
    WTS_SDC_FILE=$root/flow/wts_ctrl.sdc openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$log" 2>&1 \
    || { tail -20 "$log" >&2; fail "openroad failed at $name"; }
  if grep -q '^\[\(ERROR\|WARNING STA\)' "$log"; then
    grep '^\[\(ERROR\|WARNING STA\)' "$log" >&2
    fail "openroad reported errors or timing warnings at $name"
  fi
  if sed -n '/^check_setup begin$/,/^check_setup end$/p' "$log" | grep -qv '^check_setup \(begin\|end\)$'; then
    sed -n '/^check_setup begin$/,/^check_setup end$/p' "$log" >&2
    fail "check_setup found unconstrained or unclocked timing at $name"
  fi
  corner_setup=$(sed -n 's/^worst slack max \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
  corner_hold=$(sed -n 's/^worst slack min \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
  [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "no worst slack in ${log#$root/}"
  echo "flow: $name setup $corner_setup ns, hold $corner_hold ns"
  setup=$(awk -v a="$corner_setup" -v b="$setup" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
  hold=$(awk -v a="$corner_hold" -v b="$hold" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
done

# Violations left by the detailed router
drc=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$drc" ] || fail "no violation count in ${logs#$root/}/5_2_route.log"
markers=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
[ "$markers" -eq "$drc" ] || fail "the router's log says $drc violations, its report lists $markers"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "drc_violations = $drc"
