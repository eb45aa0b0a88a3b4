#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# abc can hang on a long TMPDIR
export TMPDIR=/tmp

# FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > flow.log 2>&1 < /dev/null; then
  tail -30 flow.log >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

logs=$work/logs/sky130hd/hp_counter/base
results=$work/results/sky130hd/hp_counter/base

# FIGURES
# The final report's metrics are the worst over both corners, on the
# parasitics extracted from the routed layout.
for report in "$results/6_final.sdc" "$logs/6_report.json" "$logs/5_2_route.json"; do
  test -s "$report" || { echo "flow: no report $report" >&2; exit 1; }
done
grep -q '^set_timing_derate -early 0\.95' "$results/6_final.sdc" &&
  grep -q '^set_timing_derate -late 1\.05' "$results/6_final.sdc" ||
  { echo "flow: the final SDC has lost the 5 % derate" >&2; exit 1; }

python3 - "$logs/6_report.json" "$logs/5_2_route.json" <<'PY'
import json, math, sys

def read(path, key):
    try:
        with open(path) as file:
            value = json.load(file)[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"flow: no {key} in {path} ({error})")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"flow: {key} in {path} is {value!r}, not a number")
    return value

# The timer reports about 1e30 where no path reaches a check.
def slack(path, key):
    value = read(path, key)
    if abs(value) > 1e3:
        sys.exit(f"flow: {key} in {path} is {value}, so no path was timed")
    return value

final, route = sys.argv[1:]
setup = slack(final, "finish__timing__setup__ws")
hold = slack(final, "finish__timing__hold__ws")
violations = read(route, "detailedroute__route__drc_errors")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"route_violations = {int(violations)}")
PY
