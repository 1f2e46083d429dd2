#!/usr/bin/env bash
# ==============================================================================
# run.sh                    Icarus smoke test of the converter model
# ==============================================================================

set -u

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
build="${root}/build/model/tests"
mkdir -p "${build}" || exit 2

if ! iverilog -g2012 -o "${build}/tb_model_smoke.vvp" "${root}/rtl/lofkel_ctrl.sv" \
    "${root}/model/lofkel_model.sv" "${root}/tests/model/tb_model_smoke.sv" >"${build}/compile.log" 2>&1; then
  echo "tb_model_smoke: compile failed, see ${build}/compile.log" >&2
  exit 2
fi

vvp -n "${build}/tb_model_smoke.vvp" >"${build}/tb_model_smoke.log" 2>&1
cat "${build}/tb_model_smoke.log"

# Only a reported count of zero passes
if ! grep -qx "failures = 0" "${build}/tb_model_smoke.log"; then
  exit 1
fi
