#!/usr/bin/env bash
# ctrl_flow's figures from its reports: ctrl_flow_figures.sh ROUTE_LOG STA_SLOW_LOG STA_FAST_LOG AREA_LOG
#   route_violations    the detailed router's count after its last iteration (DRT-0199), plus the
#                       net and pin violations of the antenna check after it (ANT-0002, ANT-0001);
#                       route_drc_violations and route_antenna_violations, the two parts;
#   setup_slack_<corner>_ns, hold_slack_<corner>_ns   OpenSTA's worst slack (the sta_setup and
#                       sta_hold lines of each corner's log, with one clock and no error);
#   design_area_um2, std_cells   OpenROAD's cell usage, its "Standard cell" line (no fill or tap).
# A missing file or line, a second clock or none, an error line, or a slack that is no number
# (OpenSTA's 1e30 when nothing is timed) exits 1 with no figures.
set -euo pipefail
fail() { echo "ctrl_flow: $*; no figures"; exit 1; }
[ $# -eq 4 ] || fail "usage: ctrl_flow_figures.sh ROUTE_LOG STA_SLOW_LOG STA_FAST_LOG AREA_LOG"
rlog=$1 area_log=$4
declare -A sta_log=([slow]=$2 [fast]=$3) setup hold
for f in "$@"; do [ -s "$f" ] || fail "no report $f"; done

last_count() { { grep -hE "$1" "$rlog" || true; } | tail -n 1 | sed -E "s/$1/\\1/"; }
drc=$(last_count '.*DRT-0199\] +Number of violations = ([0-9]+)\.$')
ant_net=$(last_count '.*ANT-0002\] Found ([0-9]+) net violations\.$')
ant_pin=$(last_count '.*ANT-0001\] Found ([0-9]+) pin violations\.$')
[[ "$drc" =~ ^[0-9]+$ ]] || fail "no violation count in the detailed-route log"
[[ "$ant_net" =~ ^[0-9]+$ && "$ant_pin" =~ ^[0-9]+$ ]] || fail "no antenna check in the detailed-route log"

for corner in slow fast; do
  log=${sta_log[$corner]}
  grep -qiE '^(error|\[error)' "$log" && fail "OpenSTA reported an error at $corner ($log)"
  grep -q '^sta_clocks 1$' "$log" || fail "OpenSTA did not time one clock at $corner"
  [ "$(grep -c '^sta_setup ' "$log")" = 1 ] && [ "$(grep -c '^sta_hold ' "$log")" = 1 ] \
    || fail "not one setup and one hold slack at $corner"
  s=$(awk '$1 == "sta_setup" {print $2}' "$log")
  h=$(awk '$1 == "sta_hold" {print $2}' "$log")
  [[ "$s" =~ ^-?[0-9]{1,6}\.[0-9]+$ && "$h" =~ ^-?[0-9]{1,6}\.[0-9]+$ ]] \
    || fail "no timed setup or hold slack at $corner ($log)"
  setup[$corner]=$s; hold[$corner]=$h
done

usage=$(awk '/^ *Standard cell +[0-9]+ +[0-9.]+ *$/ {print $3, $4}' "$area_log")
[ "$(wc -l <<<"$usage")" = 1 ] || fail "not one standard-cell line in the cell usage"
read -r cells area <<<"$usage" || true
[[ "${cells:-}" =~ ^[0-9]+$ && "${area:-}" =~ ^[0-9]+(\.[0-9]+)?$ ]] || fail "no standard-cell line in the cell usage"

echo "route_violations = $(( drc + ant_net + ant_pin ))"
echo "route_drc_violations = $drc"
echo "route_antenna_violations = $(( ant_net + ant_pin ))"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${setup[$corner]}"
  echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done
echo "design_area_um2 = $area"
echo "std_cells = $cells"
