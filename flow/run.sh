#!/usr/bin/env bash
# Phase generator through the stock OpenROAD flow to detailed routing, then slack at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)

orfs() {
  make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$run" NUM_CORES=1 "$@"
}

setting() {
  orfs -s "print-$1" | sed -n "s/^$1: *//p"
}

# The tools' chatter holds lines like "x = 1", which would read as figures, so it
# goes to logs and only the tail of the failing one reaches stderr.
fail() {
  echo "flow: $1" >&2
  if [[ -n ${2:-} && -f $2 ]]; then
    tail -n 40 "$2" >&2
  fi
  exit 1
}

# Fresh run
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/flow.log" "$run/slack"
mkdir -p "$run/slack"
start=$SECONDS

orfs route > "$run/flow.log" 2>&1 || fail "the flow stopped before detailed routing was done" "$run/flow.log"

design=ihp-sg13g2/phase_gen/base
route_log=$run/logs/$design/5_2_route.log
[[ -f $route_log ]] || fail "no detailed routing log at $route_log"

# Detailed router's count after its last iteration
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$route_log" | tail -n 1)
[[ -n $violations ]] || fail "no violation count in $route_log" "$route_log"

# One corner at a time, on the routed database with extracted parasitics
rcx_rules=$(setting RCX_RULES)
[[ -f $rcx_rules ]] || fail "no extraction rules at '$rcx_rules'"
setup_worst=
hold_worst=
for corner in slow fast; do
  libs=$(setting "${corner^^}_LIB_FILES")
  [[ -n $libs ]] || fail "no Liberty for the $corner corner"

  SLACK_LIBS=$libs \
  SLACK_ODB=$run/results/$design/5_route.odb \
  SLACK_SDC=$root/flow/constraint.sdc \
  SLACK_RCX_RULES=$rcx_rules \
  SLACK_SPEF=$run/slack/$corner.spef \
  SLACK_REPORTS=$run/slack/$corner \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" \
      > "$run/slack/$corner.log" 2>&1 || fail "timing at the $corner corner failed" "$run/slack/$corner.log"

  setup=$(sed -n 's/^slack setup \([-0-9.][0-9.]*\)$/\1/p' "$run/slack/$corner.log")
  hold=$(sed -n 's/^slack hold \([-0-9.][0-9.]*\)$/\1/p' "$run/slack/$corner.log")
  [[ -n $setup && -n $hold ]] || fail "no slack read at the $corner corner" "$run/slack/$corner.log"
  echo "$corner corner: setup slack $setup ns, hold slack $hold ns" >&2

  setup_worst=$(awk -v a="$setup" -v b="${setup_worst:-$setup}" 'BEGIN { print (a < b) ? a : b }')
  hold_worst=$(awk -v a="$hold" -v b="${hold_worst:-$hold}" 'BEGIN { print (a < b) ? a : b }')
done

echo "flow took $(( (SECONDS - start) / 60 )) min $(( (SECONDS - start) % 60 )) s in $run" >&2
echo "violations = $violations"
echo "setup_slack_ns = $setup_worst"
echo "hold_slack_ns = $hold_worst"
