#!/usr/bin/env bash
# Amris trim register flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    out=$SIGNOFF_DIR/flow
else
    out=$root/build/flow
fi
log=$out/flow.log

# check the tools and the stock flow
for tool in make yosys openroad klayout python3; do
    if ! command -v "$tool" > /dev/null; then
        echo "flow: $tool not found" >&2
        exit 1
    fi
done
if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
    echo "flow: no OpenROAD-flow-scripts Makefile under FLOW_HOME" >&2
    exit 1
fi

# start from an empty run folder
rm -rf "$out"
mkdir -p "$out/home"

# Yosys's abc hangs when TERM is unset and TMPDIR is long, so it gets /tmp.
# HOME points into the run folder because CI runs with an empty one.
export TMPDIR=/tmp
export HOME=$out/home

# run the stock flow stage by stage, its log in the run folder
echo "flow: log in $log"
start=$SECONDS
for stage in synth floorplan place cts route finish; do
    begin=$SECONDS
    echo "flow: $stage"
    if ! (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
            WORK_HOME="$out" NUM_CORES=2 "$stage") >> "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "flow: $stage failed" >&2
        exit 1
    fi
    echo "flow: $stage done in $((SECONDS - begin)) s"
done
echo "flow: done in $((SECONDS - start)) s"

# figures from the flow's own reports
reports=$out/reports/ihp-sg13g2/amris_trim_reg/base
logs=$out/logs/ihp-sg13g2/amris_trim_reg/base
python3 "$root/flow/report.py" "$reports" "$logs"
