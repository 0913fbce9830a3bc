#!/usr/bin/env bash
# nakiva_dec through the stock OpenROAD flow, synthesis to final and the flow's DRC
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
flow_home=${FLOW_HOME:-/opt/orfs/flow}

test -f "$flow_home/Makefile" || { echo "no OpenROAD flow at $flow_home" >&2; exit 1; }
test -d "${PDK_ROOT:-}/ihp-sg13g2" || { echo "no ihp-sg13g2 kit under PDK_ROOT" >&2; exit 1; }

# start from an empty work folder, so that no earlier step is reused
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results}

orfs=(make -C "$flow_home" --no-print-directory
  DESIGN_CONFIG="$root/flow/config.mk"
  WORK_HOME="$work"
  NUM_CORES=2)

echo "flow: $work" >&2
if ! "${orfs[@]}" finish drc > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

python3 "$root/flow/report.py" "$work"
