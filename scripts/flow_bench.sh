#!/usr/bin/env bash
# ======================================================================
# flow_bench.sh  sequencer through the OpenROAD flow, slack and violations
# ======================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/flow
rm -rf "$out"
mkdir -p "$out"
cd "$root"

fail() {
  echo "flow_bench: $1" >&2
  exit 1
}

design=anctri_seq
platform=ihp-sg13g2
results=$out/results/$platform/$design/base
logs=$out/logs/$platform/$design/base

# tools
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow Makefile in $FLOW_HOME"
for tool in make openroad yosys klayout /usr/bin/time; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
platform_dir=$FLOW_HOME/platforms/$platform
slow_lib=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
[ -f "$slow_lib" ] || fail "no slow Liberty at $slow_lib"
[ -f "$fast_lib" ] || fail "no fast Liberty at $fast_lib"

# ======================================================================
# Flow
# ======================================================================
# Make runs inside build/flow, because the final report writes a
# scratch file into the working folder. XDG_STATE_HOME keeps the history
# file of Yosys out of the home folder.
if ! (cd "$out" && XDG_STATE_HOME=$out/state /usr/bin/time -o "$out/flow_time.txt" \
    -f "flow_wall_s = %e
flow_user_s = %U
flow_system_s = %S" \
    make -f "$FLOW_HOME/Makefile" \
      FLOW_HOME="$FLOW_HOME" \
      DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$out" \
      NUM_CORES=1 \
      finish) > "$out/flow.log" 2>&1; then
  tail -20 "$out/flow.log" >&2
  fail "flow failed, see $out/flow.log"
fi
for file in 6_final.odb 6_final.gds 6_final.sdc 6_final.spef; do
  [ -s "$results/$file" ] || fail "flow wrote no $file"
done

# ======================================================================
# Timing at the slow and the fast corner
# ======================================================================
corner_run() {
  local corner=$1 liberty=$2
  FLOW_RESULTS=$results FLOW_REPORTS=$out FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
    openroad -no_init -no_splash -threads 1 -exit flow/corner_timing.tcl \
    > "$out/timing_$corner.log" 2>&1 \
    || fail "timing at $corner failed, see $out/timing_$corner.log"
}
corner_run slow "$slow_lib"
corner_run fast "$fast_lib"

FLOW_RESULTS=$results openroad -no_init -no_splash -threads 1 -exit flow/unrouted.tcl \
  > "$out/unrouted.log" 2>&1 || fail "unrouted net count failed, see $out/unrouted.log"

# One "name = number" line of a log. A missing, repeated or infinite
# value fails.
figure() {
  local name=$1 file=$2 values
  values=$(sed -nE "s/^$name = (-?[0-9]+(\.[0-9]+)?)$/\1/p" "$file")
  [ "$(printf '%s\n' "$values" | grep -c .)" -eq 1 ] || fail "no single $name in $file"
  awk -v value="$values" 'BEGIN { exit !(value > -1e6 && value < 1e6) }' \
    || fail "$name in $file is out of range: $values"
  echo "$values"
}

# one metric of the flow's JSON records
metric() {
  local key=$1 file=$2
  [ -f "$file" ] || fail "no metrics file $file"
  python3 - "$key" "$file" <<'EOF' || fail "no metric $key in $file"
import json, sys
value = json.load(open(sys.argv[2]))[sys.argv[1]]
assert isinstance(value, (int, float)) and value >= 0
print(int(value))
EOF
}

setup_slow=$(figure setup_slack_ns "$out/timing_slow.log") || exit 1
hold_slow=$(figure hold_slack_ns "$out/timing_slow.log") || exit 1
setup_fast=$(figure setup_slack_ns "$out/timing_fast.log") || exit 1
hold_fast=$(figure hold_slack_ns "$out/timing_fast.log") || exit 1

# ======================================================================
# Violations
# ======================================================================
route_json=$logs/5_2_route.json
final_json=$logs/6_report.json
drc=$(metric detailedroute__route__drc_errors "$route_json") || exit 1
antenna=$(metric detailedroute__antenna__violating__nets "$route_json") || exit 1
slew=$(metric finish__timing__drv__max_slew "$final_json") || exit 1
cap=$(metric finish__timing__drv__max_cap "$final_json") || exit 1
fanout=$(metric finish__timing__drv__max_fanout "$final_json") || exit 1
unrouted=$(figure unrouted_nets "$out/unrouted.log") || exit 1

# ======================================================================
# Summary
# ======================================================================
cells=$(metric finish__design__instance__count__stdcell "$final_json") || exit 1
die=$(awk '/^UNITS DISTANCE MICRONS/ { unit = $4 }
  /^DIEAREA/ { printf "%.2f x %.2f", ($7 - $3) / unit, ($8 - $4) / unit }' "$results/6_final.def")
[ -n "$die" ] || fail "no die area in $results/6_final.def"
{
  echo "setup_slack_slow_ns = $setup_slow"
  echo "setup_slack_fast_ns = $setup_fast"
  echo "hold_slack_slow_ns = $hold_slow"
  echo "hold_slack_fast_ns = $hold_fast"
  echo "route_drc = $drc"
  echo "antenna_nets = $antenna"
  echo "unrouted_nets = $unrouted"
  echo "max_slew = $slew"
  echo "max_cap = $cap"
  echo "max_fanout = $fanout"
  echo "cells = $cells"
  echo "die_um = $die"
  cat "$out/flow_time.txt"
} > "$out/summary.txt"

awk -v slow="$setup_slow" -v fast="$setup_fast" \
  'BEGIN { printf "setup_slack_ns = %.4f\n", (slow < fast ? slow : fast) }'
awk -v slow="$hold_slow" -v fast="$hold_fast" \
  'BEGIN { printf "hold_slack_ns = %.4f\n", (slow < fast ? slow : fast) }'
echo "violations = $((drc + antenna + unrouted + slew + cap + fanout))"
