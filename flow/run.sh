#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
stage=${2:-all}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
design=asap7/cpll_ctrl/base

# a clean start, so that no step is skipped as up to date; route goes on from an earlier cts run
case $stage in
  all) target=$work/logs/$design/6_report.log ;;
  cts) target=$work/results/$design/4_cts.odb ;;
  route) target=$work/logs/$design/6_report.log ;;
  *) echo "unknown stage $stage (all, cts or route)" >&2; exit 2 ;;
esac
if [ "$stage" != route ]; then
  rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
fi

# a jobserver inherited from an outer make -j runs the flow's steps out of order, so the flow gets its own
unset MAKEFLAGS MFLAGS MAKELEVEL

# the routed layout and its timing report, without the GDS merge
exec make -j1 -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$target"
