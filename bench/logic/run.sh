#!/usr/bin/env bash
# Logic bench: the controller's own Icarus tests, then the self-checking bench around the model.
# Run from the project root; an optional argument replaces the nominal model parameters.
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
params=${1:-$root/tests/cases/model_typical.params}
workdir=$(mktemp -d)
trap 'rm -rf "$workdir"' EXIT

status=0

bash "$root/tests/logic/run.sh" || status=1

# Model sources are listed from the root
cd "$root"
if ! iverilog -g2012 -Wall -Wno-timescale -o "$workdir/logic.vvp" \
        -c model/sources.f bench/logic/fairtap_logic_tb.sv; then
    echo "logic bench: compilation failed" >&2
    exit 1
fi
vvp -n "$workdir/logic.vvp" "+params=$params" | tee "$workdir/logic.log"
[ "${PIPESTATUS[0]}" -eq 0 ] || status=1

# A bench that stops early prints no counts
grep -Eq '^failures = [0-9]+$' "$workdir/logic.log" || status=1
grep -Eq '^cases = [0-9]+$' "$workdir/logic.log" || status=1
grep -Eq '^listed_misses = [0-9]+$' "$workdir/logic.log" || status=1

# The parameter reader must refuse a damaged copy of the file, and the band search a file
# whose band 3 line was left out
damage() {
    case $1 in
        missing)  grep -v '^cf ' "$params" ;;
        short)    sed -E 's/^(line_fall_b2( [^ ]+)+) [^ ]+$/\1/' "$params" ;;
        garbled)  sed -E 's/^(vhi [0-9.]+)/\1x/' "$params" ;;
        one_edge) grep -v '^line_fall_b1 ' "$params" ;;
        no_band3) grep -Ev '^line_(rise|fall)_b3 ' "$params" ;;
    esac
}
for variant in missing short garbled one_edge no_band3; do
    damage $variant > "$workdir/$variant.params"
    if cmp -s "$params" "$workdir/$variant.params"; then
        echo "logic bench: could not make the $variant parameter file" >&2
        status=1
    elif vvp -n "$workdir/logic.vvp" "+params=$workdir/$variant.params" > "$workdir/$variant.log" 2>&1; then
        echo "logic bench: the model read a parameter file with a $variant entry" >&2
        status=1
    else
        echo "model parameters with a $variant entry refused: $(grep -m1 '^model parameters' "$workdir/$variant.log")"
    fi
done
exit $status
