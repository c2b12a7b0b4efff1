#!/usr/bin/env bash
# Icarus reset test and directed sequence test of the controller, run from the project root
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
workdir=$(mktemp -d)
trap 'rm -rf "$workdir"' EXIT

command -v iverilog > /dev/null || { echo "run.sh: iverilog not found on PATH" >&2; exit 1; }
command -v vvp > /dev/null || { echo "run.sh: vvp not found on PATH" >&2; exit 1; }

# The controller carries no timescale of its own and takes the testbench's
for test in reset sequence; do
    iverilog -g2012 -Wall -Wno-timescale -o "$workdir/$test.vvp" \
        "$root/tests/logic/fairtap_ctrl_${test}_tb.sv" "$root/rtl/fairtap_ctrl.sv"
done

# A run that stops early prints no counts, so every count is required
status=0
vvp -n "$workdir/reset.vvp" | tee "$workdir/reset.log" || status=$?
vvp -n "$workdir/sequence.vvp" | tee "$workdir/sequence.log" || status=$?

grep -qx 'reset_unknowns = 0' "$workdir/reset.log" || status=1
grep -qx 'reset_failures = 0' "$workdir/reset.log" || status=1
grep -qx 'sequence_errors = 0' "$workdir/sequence.log" || status=1
exit $status
