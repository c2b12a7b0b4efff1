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
                 │                      vctrl ──► vwin ──vlow/vguard/vhigh──┐
 ref_sq ─► clkdiv ─clk_half─► controller (band search, lock, registers) ◄── tapsamp (taps 4,5,11,15,17 at tap 0)
                                  └── band[1:0], park, arm ──► line, cpump, pfd
```

## Results

Every figure comes from schematic simulation in ngspice of the blocks in `spice/`, with
junction areas and estimated wire loads. None comes from an extracted layout or from the
model, which are not built yet. "CI run" is the whole `.ci/run` on a clean clone of commit
4573b80, whose `signoff run signoff/fairtap.toml` made every figure in the table. The nominal
static phase error moves by several picoseconds with the chosen lock point: an earlier CI run,
whose window sweep took 2 mV steps, read 13.4, 12.7 and 16.7 ps, so that row has little margin.

| Row of the specification | Limit | Typical | Slow | Fast | Run | Status |
|---|---|---|---|---|---|---|
| Fastest line delay, band 0 at Vhi | at most 7.1 ns | 4.38 ns | 5.86 ns | 3.22 ns | CI run, line | met |
| Slowest line delay, band 3 at Vlo | at least 9.1 ns | 31.9 ns | 34.5 ns | 29.4 ns | CI run, line | met |
| Overlap of adjacent bands | at least 10% | 86.1% | 75.9% | 92.1% | CI run, line | met |
| Static phase error, nominal devices | at most 15 ps | 12.6 ps | 12.7 ps | 9.6 ps | CI run, spe | met |
| Static phase error, mismatch, 12 samples | at most 15 ps | 10.2 to 47.0 ps, 6 of 12 with no zero | 11.1 to 51.7 ps, 4 of 12 with no zero | 12.9 to 71.7 ps, 2 of 12 with no zero | CI run, spe | open |
| Lock, tap 16 against the reference, cycles 40 to 47 | at most 15 ps | 1.94 ps | 12.4 ps | 1.14 ps | CI run, loop | met |
| Duty cycle, every lane tap | 47 to 53% | 49.24 to 49.42% | 49.26 to 50.43% | 49.00 to 49.26% | CI run, loop | met |
| Spacing error, farthest lane, nominal devices | at most 30 ps | 1.8 ps | 12.2 ps | 1.6 ps | CI run, loop | met |
| Power | at most 12 mW | 3.55 mW | | | CI run, loop | met |
| Spacing error, mismatch | at most 30 ps | | | | quad bench | not built |
| Loop bandwidth, cold start, model agreement | | | | | model | not built |
| Random jitter | at most 10 ps rms | | | | jitter estimate | not built |
| Controller reset, unknown outputs | 0 | 0 | | | CI run, logic | met |

The loop bench starts in manual mode with tap 16 late by 87 ps (typical), 71 ps (slow) and 69 ps
(fast), settles, is judged over reference cycles 40 to 47, and takes a 100 ps reference step
at cycle 48. Its fitted per-cycle loop gain is 0.157 at typical, 0.120 at slow and 0.198 at
fast. The loop locks in band 1 at typical, band 0 at slow and band 2 at fast.

![Closed loop at the typical corner](doc/plots/lock.png)

Open rows and unbuilt parts are listed in `signoff/pending`, and `doc/datasheet.md` has the
per-block figures and run times.

## Using it

Two commands from a fresh clone, on a machine with the SKY130 PDK under `$PDK_ROOT`,
ngspice 45, Verilator, Icarus Verilog and `signoff` on the path:

| Command | What it does |
|---|---|
| `make loop` | Builds the co-simulated controller, characterises every block at the typical corner, fits the model, and runs the closed loop on transistors with the model on the same reference step (about 35 CPU minutes). |
| `make test` | Runs the project's own tests, then `signoff run signoff/fairtap.toml` whole, then prints the open items in `signoff/pending`. This is what CI runs. |

`make loop CORNER=slow` runs the specification's split at another corner (the settling run with
the line and divider fitted to that corner's characterisation, and ten cycles on transistors
started in lock), and `make loop-whole CORNER=slow` the whole 72-cycle transistor loop there.
`make model`, `make line`, `make spe`, `make lag` and `make spur` run one bench at one corner
while designing, and `make logic` the controller's tests and the logic bench in Icarus.
`make loop-behavioural` runs the loop with every analog block behavioural; its figures are
behavioural, never a row's. `make plots` redraws the tuning curves in `doc/plots/` (it needs
matplotlib).

The project needs `signoff`, the sign-off tool installed on this kind of machine. It
judges every bench against the locked limits in `signoff/fairtap.limits.toml`. Only a
last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
list of open items in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per analog block, and the top level `fairtap.spice` that the benches include |
| `spice/behavioural/` | Behavioural stand-ins with the same ports; the line and divider take a corner's fitted tables for the split loop |
| `rtl/` | The controller in SystemVerilog |
| `model/` | The real-number SystemVerilog model of line, detector, pump and combiner, and its testbench |
| `bench/` | ngspice decks, command benches (`model.py` for the model and loop benches, `spe.py`, `lag.py`, `spur.py`), the logic bench and the co-simulation wrapper |
| `python/` | Waveform measurements (`fairtap_meas`), the characterisation and the closed-loop runner (`fairtap_bench`) |
| `tests/` | pytest tests of the measurements, the controller's Icarus tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `signoff/` | Sign-off configuration, locked limits and open items |
| `doc/` | Datasheet, design review table and the log of design failures |
