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

# The counts are figures that the sign-off rows judge. A run that stops early prints no
# counts, so a missing count fails the script; a non-zero count alone does not, so that a
# fault shows as a failed row rather than a crash.
status=0
vvp -n "$workdir/reset.vvp" | tee "$workdir/reset.log" || status=$?
vvp -n "$workdir/sequence.vvp" | tee "$workdir/sequence.log" || status=$?

grep -Eqx 'reset_unknowns = [0-9]+' "$workdir/reset.log" || status=1
grep -Eqx 'reset_failures = [0-9]+' "$workdir/reset.log" || status=1
grep -Eqx 'sequence_errors = [0-9]+' "$workdir/sequence.log" || status=1

# Outside the sign-off tool every count must be zero
if [ -z "${SIGNOFF_DIR:-}" ]; then
    for count in reset_unknowns reset_failures sequence_errors; do
        grep -qx "$count = 0" "$workdir"/*.log || status=1
    done
fi
exit $status
