#!/usr/bin/env bash
# ss_seq through the stock OpenROAD flow on ihp-sg13g2; prints violations and slack
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
root=$PWD
work=$root/build/flow
logs=$work/logs/ihp-sg13g2/ss_seq/base
reports=$work/reports/ihp-sg13g2/ss_seq/base

# a fresh folder, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"

run_flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@" \
        >> "$work/flow.log" 2>&1
}

start=$(date +%s)
if ! run_flow finish || ! run_flow drc; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: stopped, see $work/flow.log" >&2
    exit 1
fi
echo "flow: took $(( $(date +%s) - start )) s" >&2

number() {
    local name=$1 value=$2
    if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
        echo "flow: no figure for $name in the reports" >&2
        exit 1
    fi
    printf '%s' "$value"
}

route=$(number "routing violations" \
    "$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]*\).*/\1/p' "$logs/5_2_route.json")")
drc=$(number "DRC violations" "$(head -n 1 "$reports/6_drc_count.rpt")")
setup=$(number "setup slack" "$(awk '/worst slack/ {print $NF}' "$reports/6_setup_slow.rpt")")
hold=$(number "hold slack" "$(awk '/worst slack/ {print $NF}' "$reports/6_hold_fast.rpt")")

echo "flow: $route routing and $drc DRC violations" >&2
echo "violations = $(( route + drc ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
