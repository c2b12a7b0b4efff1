#!/usr/bin/env bash
# Build the co-simulated controller for d_cosim: build_cosim.sh OUTDIR [NAME PRESET PRESET_CTRL]
set -euo pipefail

fail() {
    echo "build_cosim: $*" >&2
    exit 1
}

[ $# -ge 1 ] && [ $# -le 4 ] || fail "usage: build_cosim.sh OUTDIR [NAME PRESET PRESET_CTRL]"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
outdir=$1
name=${2:-fairtap_ctrl_cosim}
preset=${3:-0}
preset_ctrl=${4:-0}

# Arguments
[[ $name =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]] || fail "NAME must be a plain identifier, not '$name'"
[[ $preset == 0 || $preset == 1 ]] || fail "PRESET must be 0 or 1, not '$preset'"
[[ $preset_ctrl =~ ^([0-9]+|0[xX][0-9A-Fa-f]+)$ ]] || fail "PRESET_CTRL must be decimal or 0x hex, not '$preset_ctrl'"
preset_ctrl=$((preset_ctrl))
(( preset_ctrl <= 255 )) || fail "PRESET_CTRL must fit in 8 bits"

for tool in ngspice verilator g++; do
    command -v "$tool" > /dev/null || fail "$tool not found on PATH"
done

mkdir -p "$outdir" || fail "cannot create $outdir"
cd "$outdir"
[ ! -e inputs.h ] || fail "$outdir/inputs.h would be taken for the generated header, remove it"

# Clean build
# vlnggen names the library after the first .v file and writes into the
# current folder, so the wrapper is copied in under the library's name.
rm -rf "${name}_obj_dir" "$name.so" "$name.v" "$name.log"
cp "$root/bench/cosim/fairtap_ctrl_cosim.v" "$name.v"

status=0
ngspice vlnggen -- \
    --top-module fairtap_ctrl_cosim \
    "-GPRESET=$preset" "-GPRESET_CTRL=$preset_ctrl" \
    "$name.v" "$root/rtl/fairtap_ctrl.sv" \
    < /dev/null > "$name.log" 2>&1 || status=$?

# vlnggen quits with status 0 after a Verilator error, so the library is the test
if [ $status -ne 0 ] || [ ! -s "$name.so" ] || grep -q '%Error' "$name.log"; then
    tail -n 30 "$name.log" >&2
    rm -f "$name.so"
    fail "build of $outdir/$name.so failed, see $outdir/$name.log"
fi

echo "built $(pwd)/$name.so (PRESET=$preset PRESET_CTRL=$preset_ctrl)"
