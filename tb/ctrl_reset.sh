#!/usr/bin/env bash
# ctrl_reset: tb/isavo_ctrl_reset_tb.sv around rtl/isavo_ctrl.sv in Icarus (iverilog -g2012,
# the RTL in the bench's timescale; vvp), run once. Prints samples and unknown_outputs. Runs
# from the project's root; builds in $SIGNOFF_DIR when signoff sets it, else in
# build/tb/ctrl_reset. A failed compile, a failed run or a test that does not reach its end
# exits 1 with no figures.
set -euo pipefail
fail() { echo "ctrl_reset: $*; no figures"; exit 1; }
for tool in iverilog vvp; do command -v "$tool" >/dev/null || fail "$tool is not installed"; done
src=(tb/isavo_ctrl_reset_tb.sv rtl/isavo_ctrl.sv)   # the bench first: its timescale carries into the RTL
for f in "${src[@]}"; do [ -s "$f" ] || fail "no $f"; done

out=${SIGNOFF_DIR:-build/tb/ctrl_reset}
mkdir -p "$out"
rm -f "$out/ctrl_reset.vvp"
iverilog -g2012 -Wall -Wno-timescale -s isavo_ctrl_reset_tb -o "$out/ctrl_reset.vvp" "${src[@]}" \
  > "$out/ctrl_reset_build.log" 2>&1 || { cat "$out/ctrl_reset_build.log"; fail "iverilog failed"; }
vvp -n "$out/ctrl_reset.vvp" > "$out/ctrl_reset_run.log" 2>&1 \
  || { tail -n 30 "$out/ctrl_reset_run.log"; fail "vvp failed"; }
log=$out/ctrl_reset_run.log
grep '^ctrl_reset: [0-9]* unknown' "$log" | head -n 20 || true
grep -q '^ctrl_reset: end at' "$log" || { tail -n 30 "$log"; fail "the test did not reach its end"; }
[ "$(grep -cE '^unknown_outputs = [0-9]+$' "$log")" = 1 ] || fail "no single unknown_outputs line"
grep -E '^(samples|unknown_outputs) = [0-9]+$' "$log"
