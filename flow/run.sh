#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# a clean start, so that no step is skipped as up to date
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# the routed layout and its timing report, without the GDS merge
exec make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  "$work/logs/asap7/cpll_ctrl/base/6_report.log"
