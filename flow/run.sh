#!/usr/bin/env bash
# Correction logic flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=${1:-${SIGNOFF_DIR:-$root/build/flow}}
step_seconds=${FLOW_STEP_SECONDS:-600}

fail() {
  echo "flow: $1" >&2
  exit 1
}

# Check the kit and the build folder
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
build=$(realpath -m "$build")
flow_home=$(realpath "$FLOW_HOME")
case "$build/" in
  "$flow_home"/*) fail "the build folder $build lies inside FLOW_HOME" ;;
esac
mkdir -p "$build"

# Clear an earlier run so that no stale report is read
for folder in logs objects reports results; do
  rm -rf "$build/$folder/sky130hd/correction"
done
log=$build/flow.log
: > "$log"

# Write the final report hook
# The stock report gives the worst slack over both corners. This hook adds the worst setup and
# recovery slack of the slow corner and the worst hold and removal slack of the fast corner.
cat > "$build/corner_slack.tcl" <<'EOF'
set corner_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $corner_report w]
foreach {corner path_delay} {slow max fast min} {
  set channel [open $corner_report a]
  puts $channel "Corner: $corner, path delay: $path_delay"
  close $channel
  report_checks -path_delay $path_delay -scenes $corner -format slack_only -digits 4 >> $corner_report
}
EOF

# Run the stages
cd "$build"
start=$SECONDS
for step in synth floorplan place cts route finish; do
  echo "flow: $step"
  status=0
  timeout --kill-after=60 "$step_seconds" \
    make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$build" \
      NUM_CORES=2 POST_FINAL_REPORT_TCL="$build/corner_slack.tcl" "$step" >> "$log" 2>&1 \
    || status=$?
  if [ "$status" -eq 124 ] || [ "$status" -eq 137 ]; then
    fail "$step timed out after $step_seconds s, see $log"
  elif [ "$status" -ne 0 ]; then
    fail "$step failed with exit status $status, see $log"
  fi
done
echo "flow: done in $((SECONDS - start)) s"

# Read the figures
exec python3 "$root/flow/flow_figures.py" "$build"
