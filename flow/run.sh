#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${1:?usage: flow/run.sh RUN_FOLDER}
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

# An earlier run's results are removed, because make would take them as up to date.
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results}

orfs=(make -C "$FLOW_HOME" --no-print-directory
      DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}")
logs=$work/logs/ihp-sg13g2/trim_ctrl/base
reports=$work/reports/ihp-sg13g2/trim_ctrl/base

step() {
  local log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "flow step failed, see $log" >&2
    exit 1
  fi
}

# synthesis to detailed routing
step "$work/route.log" "${orfs[@]}" route

# timing, one corner per session
for corner in slow fast; do
  step "$work/sta_$corner.log" env STA_CORNER=$corner \
    "${orfs[@]}" run RUN_SCRIPT="$flow_dir/sta.tcl" RUN_LOG_NAME_STEM=sta_$corner
  grep -E "^$corner [a-z_]+ = " "$work/sta_$corner.log" || { echo "no figures at the $corner corner" >&2; exit 1; }
done

# The router leaves its report empty when it ends clean, so the count in its log backs the report.
drc_log=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
if [[ -z $drc_log || -z $antenna || ! -f $reports/5_route_drc.rpt ]]; then
  echo "no violation count in the detailed route log or report" >&2
  exit 1
fi
drc_report=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
echo "drc_violations = $(( drc_report > drc_log ? drc_report : drc_log ))"
echo "antenna_violations = $antenna"
