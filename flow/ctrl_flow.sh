#!/usr/bin/env bash
# ctrl_flow: isavo_ctrl through the stock OpenROAD-flow-scripts flow (sky130hd, 10 MHz), then
# OpenSTA on the routed result at each corner with that corner's Liberty alone, 5% derate.
# Prints route_violations, setup and hold slack at slow and fast (ns), design_area_um2 and
# std_cells (read from the reports by flow/ctrl_flow_figures.sh). Runs from the project's root; all flow output goes to build/flow (WORK_HOME, which
# moves its results, logs, reports and objects), never under $FLOW_HOME. A failed step, or a
# report line that is missing, ends it with exit 1 and no figures.
set -euo pipefail
export TMPDIR=/tmp                              # Yosys/ABC hang with a long TMPDIR (tool notes)
fail() { echo "ctrl_flow: $*; no figures"; exit 1; }
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no OpenROAD-flow-scripts at FLOW_HOME (${FLOW_HOME:-unset})"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "no sky130A kit under PDK_ROOT (${PDK_ROOT:-unset})"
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

# ---- Each corner's Liberty, as config.mk gives it to the flow.
lib_of() {
  make -s -f "$cfg" -f - PDK_ROOT="$PDK_ROOT" FLOW_ROOT="$root" print <<<"print: ; @echo \$($1)"
}
declare -A lib
lib[slow]=$(lib_of SLOW_LIB_FILES) || fail "config.mk names no slow Liberty"
lib[fast]=$(lib_of FAST_LIB_FILES) || fail "config.mk names no fast Liberty"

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
done

# ---- Area and cell count: OpenROAD's cell usage on the routed result (standard cells are the
# logic, clock tree and buffers, without fill and tap cells).
printf 'read_db %s\nreport_cell_usage\n' "$res/6_final.odb" > "$work/area.tcl"
openroad -no_init -no_splash -exit "$work/area.tcl" > "$work/area.log" 2>&1 \
  || fail "OpenROAD could not read the routed result (build/flow/area.log)"

# ---- The figures, read from the route log, the two OpenSTA logs and the cell usage.
bash flow/ctrl_flow_figures.sh "$logs/5_2_route.log" "$work/sta_slow.log" "$work/sta_fast.log" \
  "$work/area.log"
