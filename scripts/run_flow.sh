#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh               Sequencer through the stock OpenROAD flow
# ==============================================================================
# Usage: bash scripts/run_flow.sh            (flow, then the three figures)
#        bash scripts/run_flow.sh --parse DIR (figures from DIR's reports)
#
# The flow stops at the routed and filled layout (make finish). Its own
# `make lvs` fails as installed, so it is not run.

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# DIR holds final_timing.log from flow/final_timing.tcl and the detailed
# router's 5_route_drc.rpt. Nothing is printed unless all three parse.

number='-?[0-9]+(\.[0-9]+)?'

one_line() {
  local file=$1 label=$2 pattern=$3 lines
  lines=$(grep -E "^$label" "$file" || true)
  if [[ $(grep -c . <<<"$lines") -ne 1 ]]; then
    echo "run_flow: expected one '$label' line in $file" >&2
    return 1
  fi
  if [[ ! $lines =~ ^$label\ ($pattern)$ ]]; then
    echo "run_flow: cannot parse '$lines' in $file" >&2
    return 1
  fi
  echo "${BASH_REMATCH[1]}"
}

parse() {
  local dir=$1 timing=$1/final_timing.log drc=$1/5_route_drc.rpt
  local setup hold antennas drc_count file

  for file in "$timing" "$drc"; do
    if [[ ! -f $file ]]; then
      echo "run_flow: missing $file" >&2
      return 1
    fi
  done

  setup=$(one_line "$timing" "worst setup slack slow:" "$number") || return 1
  hold=$(one_line "$timing" "worst hold slack fast:" "$number") || return 1
  antennas=$(one_line "$timing" "antenna violations:" "[0-9]+") || return 1

  if grep -v -E '^(violation type: |	|$)' "$drc" | grep -q .; then
    echo "run_flow: unexpected line in $drc" >&2
    return 1
  fi
  drc_count=$(grep -c '^violation type: ' "$drc" || true)

  echo "setup_slack_ns = $setup"
  echo "hold_slack_ns = $hold"
  echo "violations = $((drc_count + antennas))"
}

if [[ ${1:-} == --parse ]]; then
  parse "${2:?run_flow: --parse needs a folder}"
  exit
fi

# ------------------------------------------------------------------------------
# Work folder
# ------------------------------------------------------------------------------

if [[ -n ${SIGNOFF_DIR:-} ]]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
flow_home=${FLOW_HOME:-/opt/orfs/flow}

rm -rf "$work"
mkdir -p "$work"
cp "$root/flow/config.mk" "$work/config.mk"

export LOFKEL_ROOT=$root
export LOFKEL_SDC=$root/flow/lofkel_ctrl.sdc
export FLOW_HOME=$flow_home
export WORK_HOME=$work

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# Its output stays in flow.log, because every "name = number" line on stdout
# would be read as a figure.

orfs() {
  make -C "$work" -f "$flow_home/Makefile" DESIGN_CONFIG="$work/config.mk" "$@"
}

if ! orfs finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Final timing and antennas
# ------------------------------------------------------------------------------

for name in RESULTS_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES OPENROAD_EXE; do
  value=$(orfs --no-print-directory "print-$name" | sed -n "s/^$name: //p")
  if [[ -z $value ]]; then
    echo "run_flow: the flow does not set $name" >&2
    exit 1
  fi
  export "$name=$value"
done

if ! "$OPENROAD_EXE" -no_init -exit -threads 2 "$root/flow/final_timing.tcl" \
    > "$REPORTS_DIR/final_timing.log" 2>&1; then
  tail -n 40 "$REPORTS_DIR/final_timing.log" >&2
  echo "run_flow: the final timing run failed" >&2
  exit 1
fi

parse "$REPORTS_DIR"
