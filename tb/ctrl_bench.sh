#!/usr/bin/env bash
# ctrl_bench: tb/isavo_ctrl_tb.sv around rtl/isavo_ctrl.sv and model/isavo_model.sv, built
# with Verilator (--binary --timing; default flags, no -march) and run once. Prints the bench's
# figures (failures, ready_rises). Runs from the project's root; builds in $SIGNOFF_DIR when
# signoff sets it, else in build/tb/ctrl_bench. A failed build, a failed run or a bench that
# does not reach its end exits 1 with no figures.
set -euo pipefail
fail() { echo "ctrl_bench: $*; no figures"; exit 1; }
command -v verilator >/dev/null || fail "verilator is not installed"
src=(rtl/isavo_ctrl.sv model/isavo_model.sv tb/isavo_ctrl_tb.sv)
for f in "${src[@]}"; do [ -s "$f" ] || fail "no $f"; done

out=${SIGNOFF_DIR:-build/tb/ctrl_bench}
obj=$out/ctrl_bench_obj
rm -rf "$obj" && mkdir -p "$obj"
verilator --binary --timing --timescale 1ns/1ps -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC \
  --top-module isavo_ctrl_tb --build-jobs 2 -Mdir "$obj" -o ctrl_bench "${src[@]}" \
  > "$out/ctrl_bench_build.log" 2>&1 || { tail -n 30 "$out/ctrl_bench_build.log"; fail "Verilator build failed"; }
[ -x "$obj/ctrl_bench" ] || fail "Verilator built no executable"

"$obj/ctrl_bench" > "$out/ctrl_bench_run.log" 2>&1 \
  || { tail -n 30 "$out/ctrl_bench_run.log"; fail "the bench's run failed"; }
log=$out/ctrl_bench_run.log
grep '^ctrl_bench: FAIL' "$log" || true
grep -q '^ctrl_bench: end at' "$log" || { tail -n 30 "$log"; fail "the bench did not reach its end"; }
n=$(grep -cE '^failures = [0-9]+$' "$log" || true)
[ "$n" = 1 ] || fail "no single failures line in the bench's output"
grep -E '^(failures|ready_rises) = [0-9]+$' "$log"
