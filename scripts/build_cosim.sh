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
rm -rf "${name}_obj_dir" "$name.so" "$name.v" "$name.log" "$name.check.sp" "$name.check.log"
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

# Load check
# ngspice loads the library behind a d_cosim of 21 inputs and 14 outputs, as the
# benches do, and reads the output vector before the first clk_half edge and after
# nineteen edges. The plain build gets a CTRL write with enable on every edge and must
# be in its first trial by then. A preset build reads ID and must start with park low.
if [ "$preset" = 0 ]; then
    stimulus="zero zero zero zero zero zero zero zero one zero zero zero zero zero zero zero one zero zero one clk"
    expect_early=$(( 0x04 ))
    expect_late=$(( 0x01 << 6 | 0x08 ))
else
    stimulus="zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero one one one clk"
    enable=$(( preset_ctrl & 1 ))
    manual=$(( preset_ctrl >> 2 & 1 ))
    preset_band=$(( manual ? preset_ctrl >> 3 & 3 : 0 ))
    expect_early=$(( 0xD1 << 6 | preset_band ))
    if (( enable )); then
        expect_late=$(( 0xD1 << 6 | 0x08 | preset_band ))
    else
        expect_late=$(( 0xD1 << 6 | 0x04 ))
    fi
fi

digital=""
analog=""
for bit in $(seq 13 -1 0); do
    digital+=" o$bit"
    analog+=" a$bit"
done

measures=""
for when in early late; do
    [ $when = early ] && at=4n || at=300n
    word=""
    for bit in $(seq 0 13); do
        measures+="meas tran ${when}_$bit find v(a$bit) at=$at"$'\n'
        word+="${word:+ + }$((1 << bit))*(${when}_$bit gt 0.5)"
    done
    measures+="let word_$when = $word"$'\n'"print word_$when"$'\n'
done

cat > "$name.check.sp" << DECK
load check of $name.so
vclk clk_a 0 pulse(0 1.8 8n 50p 50p 7.95n 16n)
aclk [clk_a] [clk] clk_adc
.model clk_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
alow zero tie_low
ahigh one tie_high
.model tie_low d_pulldown(load=0)
.model tie_high d_pullup(load=0)
acosim [$stimulus] [$digital] logic
.model logic d_cosim simulation="$(pwd)/$name.so" delay=10p
aout [$digital] [$analog] out_dac
.model out_dac dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
.control
set num_threads=1
tran 100p 320n
$measures.endc
.end
DECK

status=0
ngspice -b "$name.check.sp" < /dev/null > "$name.check.log" 2>&1 || status=$?

read_word() {
    sed -n "s/^word_$1 = \([0-9.e+-]*\)$/\1/p" "$name.check.log" | awk '{ printf "%d", $1 + 0.5 }'
}
early=$(read_word early)
late=$(read_word late)

# d_cosim only warns when the vector widths differ, so that line fails the build too
if [ $status -ne 0 ] || grep -qi 'mismatched\|cannot open\|failed to load' "$name.check.log" ||
   [ "$early" != "$expect_early" ] || [ "$late" != "$expect_late" ]; then
    tail -n 20 "$name.check.log" >&2
    rm -f "$name.so"
    fail "$name.so read '$early' and '$late', expected $expect_early and $expect_late, see $outdir/$name.check.log"
fi

echo "built $(pwd)/$name.so (PRESET=$preset PRESET_CTRL=$preset_ctrl), outputs read $early and $late"
