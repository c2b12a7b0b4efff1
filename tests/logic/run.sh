#!/usr/bin/env bash
# Icarus reset test of the controller, run from the project root
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
workdir=$(mktemp -d)
trap 'rm -rf "$workdir"' EXIT

# The controller carries no timescale of its own and takes the testbench's
iverilog -g2012 -Wall -Wno-timescale -o "$workdir/reset_tb.vvp" \
    "$root/tests/logic/fairtap_ctrl_reset_tb.sv" "$root/rtl/fairtap_ctrl.sv"

# A run that stops early prints no counts, so both are required
status=0
vvp -n "$workdir/reset_tb.vvp" | tee "$workdir/reset_tb.log" || status=$?

grep -qx 'reset_unknowns = 0' "$workdir/reset_tb.log" || status=1
grep -qx 'reset_failures = 0' "$workdir/reset_tb.log" || status=1
exit $status
