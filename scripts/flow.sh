#!/usr/bin/env bash
# ss_seq through the stock OpenROAD flow on ihp-sg13g2; prints violations and slack
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"
root=$PWD
# the run's own folder under sign-off, so that two views running at once never share one
work=${SIGNOFF_DIR:-$root/build}/flow
logs=$work/logs/ihp-sg13g2/ss_seq/base
reports=$work/reports/ihp-sg13g2/ss_seq/base
results=$work/results/ihp-sg13g2/ss_seq/base

# a fresh folder, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"

run_flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@" \
        >> "$work/flow.log" 2>&1
}

start=$(date +%s)
if ! run_flow finish; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: stopped, see $work/flow.log" >&2
    exit 1
fi

# the kit's deck, main and extra rules, on one thread. Its density rules are left
# out: they hold for a whole die after fill, and a block this small cannot meet them
drc_deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
if ! python3 "$drc_deck" --path="$results/6_final.gds" --topcell=ss_seq --run_dir="$work/drc" \
        --no_density --density_thr=1 --mp=1 > "$work/drc.log" 2>&1; then
    tail -n 30 "$work/drc.log" >&2
    echo "flow: DRC stopped, see $work/drc.log" >&2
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
drc_report=$(ls "$work"/drc/*.lyrdb 2>/dev/null | head -n 1)
if [ -z "$drc_report" ]; then
    echo "flow: the DRC run left no report" >&2
    exit 1
fi
drc=$(number "DRC violations" "$(grep -c '<item>' "$drc_report" || true)")
# the least slack over the path groups of a slack_only report
worst() {
    awk 'NF == 2 && $2 ~ /^-?[0-9.]+$/ {print $2}' "$1" | sort -g | head -n 1
}

setup=$(number "setup slack" "$(worst "$reports/6_setup_slow.rpt")")
hold=$(number "hold slack" "$(worst "$reports/6_hold_fast.rpt")")

echo "flow: $route routing and $drc DRC violations" >&2
echo "violations = $(( route + drc ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
