#!/usr/bin/env bash
# Deck benches at the crossings of the specification's ranges: crossings.sh OUTDIR BENCH...
#
#   c1  ss, -40 C, 1.71 V, RC high    signoff sim at slow, --at temp=-40 --at vdd=1.71
#   c2  ff, 125 C, 1.71 V, RC low     signoff sim at fast, --at temp=125 --at vdd=1.71
#   c3  ff, -40 C, 1.89 V, RC high    c1's deck with the ff transistor sections and 1.89 V
#   c4  ss, 125 C, 1.71 V, RC low     c2's deck with the ss transistor sections
#
# signoff's corners pair each process with its own resistor and capacitor corner, so the last two
# rerun the deck that signoff wrote for the first two with the transistor sections swapped, and
# then the bench's post step, if it has one, in the same folder. Each run's figures, the deck's and
# the post step's, go to OUTDIR/BENCH-cN.txt and a line each to OUTDIR/summary.txt. A deck or post
# step that fails, or a run that prints no figure, makes the script exit non-zero.
set -uo pipefail

[ $# -ge 2 ] || { echo "usage: crossings.sh OUTDIR BENCH..." >&2; exit 2; }
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(mkdir -p "$1" && cd "$1" && pwd)
shift
status=0

simulate() {
    local bench=$1 tag=$2 corner=$3
    shift 3
    signoff sim "$root/signoff/fairtap.toml" "$bench" --corner "$corner" "$@" --out "$out/$bench-$tag" -j 1 \
        > "$out/$bench-$tag.txt" 2>&1
}

# The bench's post step from the configuration, or nothing
post_of() {
    python3 -c 'import sys, tomllib
benches = tomllib.load(open(sys.argv[1], "rb")).get("bench", [])
print(next((b.get("post", "") for b in benches if b["name"] == sys.argv[2]), ""))' "$root/signoff/fairtap.toml" "$1"
}

swapped() {
    local bench=$1 tag=$2 source=$3 process=$4 vdd=$5
    local deck folder post
    deck=$(ls "$out/$bench-$source"/spec/"$bench"/*/run.sp 2> /dev/null | head -n 1)
    [ -n "$deck" ] || { echo "$bench-$tag: no deck from $source" > "$out/$bench-$tag.txt"; return 1; }
    folder="$out/$bench-$tag/run"
    rm -rf "$out/$bench-$tag"
    mkdir -p "$folder"
    cp -r "$(dirname "$deck")/." "$folder/"
    rm -f "$folder/run.log" "$folder/post.log" "$folder"/*.dat
    sed -i -E \
        -e "s#(parameters_fet_)(ss|ff|tt)\.spice#\1$process.spice#" \
        -e "s#(/corners/)(ss|ff|tt)(\.spice|/specialized_cells\.spice)#\1$process\3#" \
        -e "s#^\.param vdd=[0-9.]+\$#.param vdd=$vdd#" \
        -e "s#$(dirname "$deck")/#$folder/#g" \
        "$folder/run.sp"
    grep -q "parameters_fet_$process.spice" "$folder/run.sp" || {
        echo "$bench-$tag: the transistor section was not swapped" > "$out/$bench-$tag.txt"; return 1; }
    (cd "$folder" && SPICE_USERINIT_DIR="$out/$bench-$source/spice" ngspice -b run.sp > run.log 2>&1)
    local rc=$?
    post=$(post_of "$bench") || rc=1
    if [ $rc -eq 0 ] && [ -n "$post" ]; then
        (cd "$root" && SIGNOFF_DIR="$folder" SIGNOFF_VDD="$vdd" bash -e -o pipefail -c "$post" > "$folder/post.log" 2>&1) || rc=1
    fi
    { echo "$bench at $process, $vdd V, from the deck of $source"
      grep -hE '^[a-z_0-9]+ += +[-+0-9.eE]+' "$folder/run.log" "$folder/post.log" 2> /dev/null; } > "$out/$bench-$tag.txt"
    return $rc
}

: > "$out/summary.txt"
for bench in "$@"; do
    simulate "$bench" c1 slow --at temp=-40 --at vdd=1.71 &
    simulate "$bench" c2 fast --at temp=125 --at vdd=1.71 &
    wait
    swapped "$bench" c3 c1 ff 1.89 &
    swapped "$bench" c4 c2 ss 1.71 &
    wait
    for tag in c1 c2 c3 c4; do
        log=$(ls "$out/$bench-$tag"/spec/"$bench"/*/run.log "$out/$bench-$tag"/run/run.log 2> /dev/null | head -n 1)
        figures=""
        failed=0
        if [ -n "$log" ]; then
            posted=$(dirname "$log")/post.log
            [ -n "$(post_of "$bench")" ] && [ ! -s "$posted" ] && failed=1
            figures=$(grep -hE '^[a-z_0-9]+ += +[-+0-9.eE]+ *$' "$log" "$posted" 2> /dev/null | sed -E 's/ += +/=/; s/ +$//' | tr '\n' ' ')
            grep -qiE '^\s*error|timestep too small' "$log" "$posted" 2> /dev/null && failed=1
        fi
        if [ -z "$figures" ] || [ $failed -eq 1 ]; then
            status=1
            figures="FAILED ${figures}"
        fi
        echo "$bench $tag: $figures" | tee -a "$out/summary.txt"
    done
done
exit $status
