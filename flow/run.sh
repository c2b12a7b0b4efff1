#!/usr/bin/env bash
# fairtap_ctrl through the stock OpenROAD flow on sky130hd, then its figures from the flow's reports
set -uo pipefail

# Run folder: the argument, else signoff's, else build/flow
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}

for tool in make openroad yosys klayout /usr/bin/time; do
    command -v "$tool" > /dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not point at the OpenROAD flow scripts" >&2
    exit 1
fi

mkdir -p "$work" && work=$(cd "$work" && pwd) || exit 1
cd "$work" || exit 1

# A fresh run each time, so that the CPU time covers the whole flow
rm -rf logs objects reports results flow.log flow.cpu

# The flow's make lvs fails as installed, so the run ends at finish
/usr/bin/time -f '%U %S' -o flow.cpu \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > flow.log 2>&1
status=$?

if [ -s flow.cpu ]; then
    awk 'END { printf "cpu_min = %.2f\n", ($(NF - 1) + $NF) / 60 }' flow.cpu
else
    echo "flow: no CPU time recorded" >&2
    status=1
fi

if [ $status -ne 0 ]; then
    echo "flow: make finish failed, the end of $work/flow.log follows" >&2
    tail -n 30 flow.log >&2
    exit 1
fi

PYTHONPATH="$root/python" python3 -m fairtap_flow "$work"
