#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${FLOW_WORK:-${SIGNOFF_DIR:-$root/build}/flow}

test -d "$flow_home/platforms/ihp-sg13g2" || { echo "flow: no OpenROAD flow scripts for ihp-sg13g2 in $flow_home (set FLOW_HOME)" >&2; exit 1; }
for tool in openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done

# STOCK FLOW
mkdir -p "$work"
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/flow.log
# the flow gets no flags of a make that called this script
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# FIGURES
cd "$root"
"${PYTHON:-python3}" -m meas.flow "$work"
