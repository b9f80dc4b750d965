#!/usr/bin/env bash
# Modulator logic through the stock flow
set -euo pipefail

ROOT="$(cd "$(dirname "$0")/.." && pwd)"
BUILD="$ROOT/build/seq_flow"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
LIBERTY_DIR="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
# Take cold for the slow corner, because at 1.60 V it sets up slower than hot in this kit
SEQ_SLOW_LIB="$LIBERTY_DIR/sky130_fd_sc_hd__ss_n40C_1v60.lib"
SEQ_FAST_LIB="$LIBERTY_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib"
export SEQ_ROOT="$ROOT" SEQ_SLOW_LIB SEQ_FAST_LIB PDK_ROOT FLOW_HOME

say() { echo "seq_flow: $*" >&2; }
fail() { say "FAILED: $*"; exit 1; }
start=$(date +%s)

# Check the tools and kit
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on PATH"
done
test -f "$FLOW_HOME/Makefile" || fail "no stock flow at $FLOW_HOME"
test -s "$ROOT/rtl/logic.f" || fail "rtl/logic.f, the list of the logic's sources, is missing or empty"
for lib in "$SEQ_SLOW_LIB" "$SEQ_FAST_LIB"; do
  test -s "$lib" || fail "no Liberty $lib"
done

# Start from an empty run folder
rm -rf "$BUILD"
mkdir -p "$BUILD"

# Run the flow to a routed, reported block
# One thread for every tool, because the machine is shared with other runs.
say "running the stock flow on rtl/ratio_logic.sv (log: build/seq_flow/flow.log)"
if ! (cd "$BUILD" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$ROOT/flow/seq/config.mk" WORK_HOME="$BUILD" NUM_CORES=1 finish) \
        > "$BUILD/flow.log" 2>&1; then
  tail -n 30 "$BUILD/flow.log" >&2
  fail "the flow stopped; see build/seq_flow/flow.log"
fi
say "flow done after $(( $(date +%s) - start )) s"

RESULTS="$BUILD/results/sky130hd/ratio_logic/base"
REPORTS="$BUILD/reports/sky130hd/ratio_logic/base"
LOGS="$BUILD/logs/sky130hd/ratio_logic/base"
for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef" "$RESULTS/6_final.sdc" \
            "$REPORTS/5_route_drc.rpt" "$LOGS/5_2_route.json" "$LOGS/6_report.json"; do
  test -f "$file" || fail "the flow wrote no ${file#"$ROOT"/}"
done

# Check that the derate lasted to the end of the flow
for derate in "-early 0.95" "-late 1.05"; do
  grep -q -- "^set_timing_derate $derate" "$RESULTS/6_final.sdc" \
    || fail "6_final.sdc has no set_timing_derate $derate"
done

# Count the detailed router's violations
# The router leaves its report empty when it ends clean, so its own count in the route metrics
# must agree with the report.
violations=$(grep -c -i "violation type" "$REPORTS/5_route_drc.rpt" || true)
[[ "$violations" =~ ^[0-9]+$ ]] || fail "can't count the violations in 5_route_drc.rpt"
metric=$(grep -o '"detailedroute__route__drc_errors": *[0-9]*' "$LOGS/5_2_route.json" | grep -o '[0-9]*$' || true)
[[ "$metric" =~ ^[0-9]+$ ]] || fail "no detailedroute__route__drc_errors in 5_2_route.json"
[ "$metric" -eq "$violations" ] || fail "5_route_drc.rpt lists $violations violations, the route metrics $metric"
say "detailed routing left $violations violations"

# Read the core and cell areas from the final metrics
# The standard cells are every placed cell but the fill: the logic, its clock tree and repair
# buffers, and the tap cells.
final_metric() {
  local key=$1 found
  found=$(grep -o "\"$key\": *[0-9.]*" "$LOGS/6_report.json" | sed 's/.*: *//' || true)
  [[ "$found" =~ ^[0-9]+(\.[0-9]+)?$ ]] || fail "6_report.json has no single number for $key"
  echo "$found"
}
core_area=$(final_metric finish__design__core__area)
cell_area=$(final_metric finish__design__instance__area__stdcell)
cell_count=$(final_metric finish__design__instance__count__stdcell)
say "core $core_area um2, $cell_count standard cells of $cell_area um2"

# Time the routed block at each corner alone
corner_slack() {
  local corner=$1 lib=$2 log="$BUILD/sta_$1.log"
  say "timing the routed block at the $corner corner ($(basename "$lib"))"
  SEQ_LIB="$lib" SEQ_ODB="$RESULTS/6_final.odb" SEQ_SDC="$ROOT/flow/seq/constraint.sdc" \
    SEQ_SPEF="$RESULTS/6_final.spef" \
    openroad -no_init -no_splash -exit -threads 1 "$ROOT/flow/seq/corner_sta.tcl" > "$log" 2>&1 \
    || fail "OpenSTA stopped at the $corner corner; see ${log#"$ROOT"/}"
  local setup hold
  setup=$(awk '$1 == "worst" && $2 == "slack" && $3 == "max" { print $4 }' "$log")
  hold=$(awk '$1 == "worst" && $2 == "slack" && $3 == "min" { print $4 }' "$log")
  for value in "$setup" "$hold"; do
    [[ "$value" =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no slack read at the $corner corner ('$value'); see ${log#"$ROOT"/}"
    awk -v v="$value" 'BEGIN { exit !(v > -1000 && v < 1000) }' \
      || fail "slack $value at the $corner corner is not a timed path's; see ${log#"$ROOT"/}"
  done
  say "$corner: setup slack $setup ns, hold slack $hold ns"
  awk -v s="$setup" -v h="$hold" 'BEGIN { printf "%.3f\n", (s < h) ? s : h }'
}
slow=$(corner_slack slow "$SEQ_SLOW_LIB")
fast=$(corner_slack fast "$SEQ_FAST_LIB")

# Print the figures
say "done in $(( $(date +%s) - start )) s"
echo "route_violations=$violations"
echo "slack_slow_ns=$slow"
echo "slack_fast_ns=$fast"
echo "core_area_um2=$core_area"
echo "std_cell_area_um2=$cell_area"
echo "std_cell_count=$cell_count"
