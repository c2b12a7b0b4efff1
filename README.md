# fairtap

fairtap is a delay-locked multiphase clock generator for the receiver of a four-lane
serial link on SKY130. From a 110 to 140 MHz reference (125 MHz nominal) it makes four
phases at four times the reference, 90 degrees apart, and carries them down a clock spine
to four quarter-rate 2 Gb/s lanes. A delay line of sixteen current-starved stages is held
at exactly one reference period by a charge-pump loop, and four pulse-set, pulse-reset
latches combine its taps into the four phases. The line never closes on itself, so a
stage's timing error dies at the next reference edge.

```
 ref ──refbuf──stage0──tap0──[stage1 … stage16]──tap16──stage17 (dummy)
                 │      │         taps 0..15 and mid nodes         │
                 │      ├──────────────► combiner ──► spine ──► lanes 0..3, phases 0..3
                 │      └─pfdbuf0─► pfd ◄─pfdbuf16─────────────────┘   (armed on tap 8)
                 │                   │ up/dn
                 │                cpump (replica amplifier, Icp from istarve by band, Cf, park)
                 │                   └──vctrl──► vbias ──vbp, istarve──► line, cpump
                 │                      vctrl ──► vwin ──vlow/vhigh──┐
 ref_sq ─► clkdiv ─clk_half─► controller (registers, manual mode) ◄── tapsamp (taps 4,6,10,15,17 at tap 0)
                                  └── band[1:0], park, arm ──► line, cpump, pfd
```

## Results

RESULTS_TABLE

## Using it

Two commands from a fresh clone, on a machine with the SKY130 PDK under `$PDK_ROOT`,
ngspice 45, Verilator, Icarus Verilog and `signoff` on the path:

| Command | What it does |
|---|---|
| `make loop` | Builds the co-simulated controller and runs the closed loop on transistors at the typical corner, printing the lock figures (about 20 CPU minutes). |
| `make test` | Runs the project's own tests, then `signoff run signoff/fairtap.toml` whole, then prints the open items in `signoff/pending`. This is what CI runs. |

`make loop CORNER=slow` runs another corner, `make loop-behavioural` runs the same loop
with every analog block as a behavioural model, and `make line` or `make spe` run one
sign-off bench at one corner while designing.

The project needs `signoff`, the sign-off tool installed on this kind of machine. It
judges every bench against the locked limits in `signoff/fairtap.limits.toml`. Only a
last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
list of open items in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per analog block, and the top level `fairtap.spice` that the benches include |
| `spice/behavioural/` | Behavioural stand-ins with the same ports, for `make loop-behavioural` |
| `rtl/` | The controller in SystemVerilog |
| `bench/` | ngspice decks and command benches (`loop.py`, `spe.py`), and the co-simulation wrapper |
| `python/` | Waveform measurements (`fairtap_meas`) and the ngspice runner of the command benches |
| `tests/` | pytest tests of the measurements, and the controller's reset test in Icarus |
| `signoff/` | Sign-off configuration, locked limits and open items |
| `doc/` | Datasheet, design review table and the log of design failures |
