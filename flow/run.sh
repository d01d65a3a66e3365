#!/usr/bin/env bash
# Place and route the calibration logic and print its slack and routing figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build}/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

flow_log=$work/flow.log
design=sky130hd/coetherm_cal/base

# The tools' own output goes to a log, because signoff reads every "name = value" line.
if ! make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" COETHERM_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
        "$work/logs/$design/6_report.log" >"$flow_log" 2>&1; then
    echo "flow failed, see $flow_log" >&2
    tail -n 20 "$flow_log" >&2
    exit 1
fi

# figures from the flow's metrics
python3 - "$work/logs/$design" <<'PYTHON'
import json, pathlib, sys

logs = pathlib.Path(sys.argv[1])
wanted = {
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws"),
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
}
missing = []
for name, (file, key) in wanted.items():
    try:
        value = float(json.loads((logs / file).read_text())[key])
    except (OSError, KeyError, ValueError, TypeError):
        missing.append(f"{key} in {file}")
        continue
    print(f"{name} = {value:.4g}")
if missing:
    sys.exit("missing from the flow's metrics: " + ", ".join(missing))
PYTHON
