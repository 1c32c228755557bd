#!/usr/bin/env bash
# ctrl_flow: isavo_ctrl through the stock OpenROAD-flow-scripts flow (sky130hd, 10 MHz), then
# OpenSTA on the routed result at each corner with that corner's Liberty alone, 5% derate.
# Prints route_violations, setup and hold slack at slow and fast (ns), design_area_um2 and
# std_cells. Runs from the project's root; all flow output goes to build/flow (WORK_HOME, which
# moves its results, logs, reports and objects), never under $FLOW_HOME. A failed step, or a
# report line that is missing, ends it with exit 1 and no figures.
set -euo pipefail
export TMPDIR=/tmp                              # Yosys/ABC hang with a long TMPDIR (tool notes)
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
fail() { echo "ctrl_flow: $*; no figures"; exit 1; }
for tool in make yosys openroad sta klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done

root=$PWD
work=$root/build/flow
cfg=$root/flow/isavo_ctrl/config.mk
cores=${CTRL_FLOW_CORES:-2}                     # OpenROAD's threads (NUM_CORES)
res=$work/results/sky130hd/isavo_ctrl/base
logs=$work/logs/sky130hd/isavo_ctrl/base

# ---- The stock flow, fresh each run (no cache), through routing, fill and the final report.
rm -rf "$work" && mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$cfg" WORK_HOME="$work" FLOW_ROOT="$root" \
     NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"; fail "the OpenROAD flow failed (build/flow/flow.log)"
fi
for f in 6_final.odb 6_final.v 6_final.sdc 6_final.spef; do
  [ -s "$res/$f" ] || fail "the flow wrote no $f"
done

# ---- Routing violations: the detailed router's count after its last iteration, and the
# antenna check after it (net and pin violations), from the route step's log.
rlog=$logs/5_2_route.log
[ -s "$rlog" ] || fail "no detailed-route log"
last_count() { grep -hE "$1" "$rlog" | tail -n 1 | sed -E "s/$1/\\1/"; }
drc=$(last_count '.*DRT-0199\] +Number of violations = ([0-9]+)\.$')
ant_net=$(last_count '.*ANT-0002\] Found ([0-9]+) net violations\.$')
ant_pin=$(last_count '.*ANT-0001\] Found ([0-9]+) pin violations\.$')
[[ "$drc" =~ ^[0-9]+$ ]] || fail "no violation count in the detailed-route log"
[[ "$ant_net" =~ ^[0-9]+$ && "$ant_pin" =~ ^[0-9]+$ ]] || fail "no antenna check in the detailed-route log"

# ---- Each corner's Liberty, as config.mk gives it to the flow.
lib_of() {
  make -s -f "$cfg" -f - PDK_ROOT="$PDK_ROOT" FLOW_ROOT="$root" print <<<"print: ; @echo \$($1)"
}
declare -A lib setup hold
lib[slow]=$(lib_of SLOW_LIB_FILES)
lib[fast]=$(lib_of FAST_LIB_FILES)

# ---- OpenSTA, one run a corner: the routed netlist with its extracted parasitics (OpenRCX,
# written by the final report), that corner's Liberty alone, clocks propagated, 5% derate.
for corner in slow fast; do
  [ -s "${lib[$corner]}" ] || fail "no Liberty for the $corner corner (${lib[$corner]})"
  tcl=$work/sta_$corner.tcl log=$work/sta_$corner.log
  cat > "$tcl" <<EOF
read_liberty ${lib[$corner]}
read_verilog $res/6_final.v
link_design isavo_ctrl
read_sdc $res/6_final.sdc
read_spef $res/6_final.spef
set_propagated_clock [all_clocks]
# The sign-off derate, set here whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "sta_clocks [llength [all_clocks]]"
puts "sta_setup [format %.4f [worst_slack -max]]"
puts "sta_hold [format %.4f [worst_slack -min]]"
EOF
  sta -no_init -no_splash -exit "$tcl" > "$log" 2>&1 \
    || { tail -n 20 "$log"; fail "OpenSTA failed at the $corner corner"; }
  grep -qiE '^(error|\[error)' "$log" && fail "OpenSTA reported an error at $corner (build/flow/sta_$corner.log)"
  grep -q '^sta_clocks 1$' "$log" || fail "OpenSTA found no clock at $corner"
  s=$(awk '$1 == "sta_setup" {print $2}' "$log")
  h=$(awk '$1 == "sta_hold" {print $2}' "$log")
  # With no timed path OpenSTA's worst slack is its infinity (1e30): not a figure.
  [[ "$s" =~ ^-?[0-9]{1,6}\.[0-9]+$ && "$h" =~ ^-?[0-9]{1,6}\.[0-9]+$ ]] \
    || fail "no timed setup or hold slack at $corner (build/flow/sta_$corner.log)"
  setup[$corner]=$s; hold[$corner]=$h
done

# ---- Area and cell count: OpenROAD's cell usage on the routed result (standard cells are the
# logic, clock tree and buffers, without fill and tap cells).
printf 'read_db %s\nreport_cell_usage\n' "$res/6_final.odb" > "$work/area.tcl"
openroad -no_init -no_splash -exit "$work/area.tcl" > "$work/area.log" 2>&1 \
  || fail "OpenROAD could not read the routed result (build/flow/area.log)"
usage=$(awk '/^ *Standard cell +[0-9]+ +[0-9.]+ *$/ {print $3, $4}' "$work/area.log")
read -r cells area <<<"$usage" || true
[[ "${cells:-}" =~ ^[0-9]+$ && "${area:-}" =~ ^[0-9.]+$ ]] || fail "no standard-cell line in OpenROAD's cell usage"

echo "route_violations = $(( drc + ant_net + ant_pin ))"
echo "route_drc_violations = $drc"
echo "route_antenna_violations = $(( ant_net + ant_pin ))"
echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "design_area_um2 = $area"
echo "std_cells = $cells"
