#!/usr/bin/env bash
# ==============================================================================
# run.sh                    Icarus runs of the sequencer testbenches
# ==============================================================================
# With no argument every testbench runs, and "failures = N" and
# "reset_unknowns = N" are printed. With "signoff" the reset testbench and the
# testbench around the model run, for the sign-off logic bench, and both
# counts are printed. With "reset" only the reset testbench runs and only
# "reset_unknowns = N" is printed.
# A count is printed only when every run compiled, ran and reported it, and
# the exit status is 2 when one did not.

set -u

mode="${1:-all}"
case "${mode}" in
  all | signoff | reset) ;;
  *)
    echo "usage: run.sh [signoff | reset]" >&2
    exit 2
    ;;
esac

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
rtl="${root}/rtl/lofkel_ctrl.sv"
model="${root}/model/lofkel_model.sv"

# Under signoff every run keeps its files in its own folder
if [ -n "${SIGNOFF_DIR:-}" ]; then
  build="${SIGNOFF_DIR}/ctrl"
else
  build="${root}/build/rtl/tests"
fi
mkdir -p "${build}" || exit 2

failures=0
unknowns=0
broken=0

# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
# run NAME HALF [DUTY]: compiles and runs one testbench, adds its counts.
# The testbench around the model also takes the CLK duty cycle.

count_of() {
  sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1
}

run() {
  local name="$1" half="$2" duty="${3:-}"
  local tag="${name}_h${half}${duty:+_d${duty}}"
  local vvp="${build}/${tag}.vvp"
  local log="${build}/${tag}.log"
  local count unknown
  local sources=("${rtl}")
  local defines=(-P "${name}.HALF=${half}")

  if [ -n "${duty}" ]; then
    sources+=("${model}")
    defines+=(-P "${name}.DUTY=${duty}")
  fi

  if ! iverilog -g2012 "${defines[@]}" -o "${vvp}" \
      "${sources[@]}" "${root}/tests/ctrl/${name}.sv" >"${log}" 2>&1; then
    echo "${tag}: compile failed, see ${log}" >&2
    broken=1
    return
  fi

  # The testbench ends with $fatal when it counted anything, so the counts in
  # the log decide, not the exit status.
  vvp -n "${vvp}" >>"${log}" 2>&1

  count="$(count_of failures "${log}")"
  if [ -z "${count}" ]; then
    echo "${tag}: no failure count, see ${log}" >&2
    broken=1
    return
  fi

  if [ "${name}" = "tb_ctrl_reset" ]; then
    unknown="$(count_of reset_unknowns "${log}")"
    if [ -z "${unknown}" ]; then
      echo "${name} HALF=${half}: no unknown count, see ${log}" >&2
      broken=1
      return
    fi
    unknowns=$((unknowns + unknown))
    echo "${name} HALF=${half}: ${count} failed checks, ${unknown} unknown output bits" >&2
  else
    echo "${tag}: ${count} failed checks" >&2
  fi
  failures=$((failures + count))
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

if [ "${mode}" = "all" ]; then
  run tb_ctrl 128
  run tb_ctrl 32
  run tb_ctrl 4
fi
run tb_ctrl_reset 128
run tb_ctrl_reset 4
if [ "${mode}" != "reset" ]; then
  run tb_model 128 0.50
  run tb_model 128 0.45
  run tb_model 128 0.55
fi

if [ "${broken}" -ne 0 ]; then
  echo "logic testbench could not run" >&2
  exit 2
fi

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------
# The reset mode leaves the verdict to the limit on reset_unknowns. Its other
# checks (reset values, a conversion after release) belong to the full run.

if [ "${mode}" = "reset" ]; then
  echo "reset_unknowns = ${unknowns}"
  if [ "${failures}" -ne 0 ]; then
    echo "reset testbench: ${failures} failed checks, logs in ${build}" >&2
  fi
  exit 0
fi

# Under signoff the limits judge both counts
echo "failures = ${failures}"
echo "reset_unknowns = ${unknowns}"
if [ "${mode}" = "signoff" ]; then
  exit 0
fi
if [ "${failures}" -ne 0 ] || [ "${unknowns}" -ne 0 ]; then
  exit 1
fi
exit 0
