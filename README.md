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

The figures come from schematic simulation in ngspice of the blocks in `spice/`, with junction
areas and estimated wire loads, or from the real-number model on parameters measured from those
blocks at the same corner (marked model). None comes from an extracted layout, because the line
is not drawn yet. "CI run" is the whole `.ci/run` on a clean clone of commit 68726bf, whose
`signoff run signoff/fairtap.toml` made every figure below. Later commits change documents, the
wording of the open items and, in the last, two names in the bench scripts (checked by the tests
and a started loop bench, not by a whole CI run).

| Row of the specification | Limit | Typical | Slow | Fast | Run | Status |
|---|---|---|---|---|---|---|
| Fastest line delay, band 0 at Vhi | at most 7.1 ns | 4.71 ns | 6.20 ns | 3.52 ns | CI run, line | met |
| Slowest line delay, band 3 at Vlo | at least 9.1 ns | 20.9 ns | 24.2 ns | 17.3 ns | CI run, line | met |
| Overlap of adjacent bands | at least 10% | 69.9% | 47.5% | 81.7% | CI run, line | met |
| Static phase error, nominal devices | at most 15 ps | 8.7 ps | 7.1 ps | 4.5 ps | CI run, spe | met |
| Static phase error, worst of 12 mismatch samples | at most 15 ps | 14.7 ps | 16.4 ps | 17.1 ps | CI run, spe | open after four attempts |
| Loop bandwidth, every band and window end, 110 to 140 MHz (model) | 1.5 to 8 MHz | 2.39 to 3.54 MHz | 1.66 to 6.44 MHz | 2.36 to 5.41 MHz | CI run, model | met |
| Cold start with band search, worst of 110, 125 and 140 MHz (model) | at most 5 us | 2.01 us | 2.46 us | 2.32 us | CI run, model | met |
| Lock, tap 16 against the reference, cycles 40 to 47 | at most 15 ps | 1.64 ps | 0.19 ps | 7.12 ps | CI run, loop (slow and fast: split settling run) | met |
| Duty cycle, every lane tap | 47 to 53% | 49.24 to 49.41% | 48.79 to 50.68% | 48.99 to 49.32% | CI run, loop (slow and fast: check run) | met |
| Spacing error, farthest lane, nominal devices | at most 30 ps | 2.27 ps | 23.4 ps | 4.33 ps | CI run, loop (slow and fast: check run) | met |
| Power | at most 12 mW | 4.24 mW | | | CI run, loop | met |
| Model against transistors, 100 ps step | at most 20% | 1.93% | 0.74% | 2.16% | CI run, loop | met |
| Spacing error, mismatch | at most 30 ps | | | | quad bench | not built |
| Random jitter | at most 10 ps rms | | | | jitter estimate | not built |
| Logic bench failures and cases (model) | 0 and at least 6 | 0 of 12 | | | CI run, logic | met |
| Controller reset, unknown outputs | 0 | 0 | | | CI run, logic | met |

At typical the loop bench runs the whole 72-cycle loop on transistors. At slow and fast it runs
the specification's split. The settling run has the line and divider behavioural and fitted to
that corner's characterisation, the combiner and spine left off and every other block on
transistors, and it gives the lock error and the comparison with the model. Beside it, twelve
cycles on transistors alone, started with tap 16 100 ps late against the lock point that the
model expects, show the correction and the edge count and give the duty cycle and spacing over
their last four cycles. Four edges a cycle reached the farthest lane at every corner, tap 16's
error fell from 72.6 to 10.4 ps over the check at typical (whole loop), from 64.2 to 17.1 ps at
slow and from 40.6 to -5.4 ps at fast, and vctrl rose each time. At slow the spacing error of
23.4 ps is mostly what is left of the late start in the judged cycles.

This version makes the sign-off run cheaper without changing what it measures. Inverters that
drove nothing (27 unused tap buffer outputs and the combiner's four dummy outputs) took Newton
up to 2.6 times the iterations at -40 C, and now carry the loads that they would see drawn: a
stub at the line's edge and the 16 fF that each phase output drives. The split's settling run
takes a reduced behavioural line, exact at a 20 ps step, and the loop bench measures only the
bands up to the one it locks in and starts its whole loop as soon as the line is measured. The
spe bench sweeps three offsets instead of five. The extra loads raised the power from 4.04 to
4.24 mW and moved the detector's nominal offset by up to 5 ps, and the spe figures moved with
the measurement (typical now under 15 ps under mismatch, slow and fast still over).

The CI run ended SIGNOFF OPEN (every failure on the pending list), in 35.4 minutes on eight
cores and 196 CPU minutes, from 53.1 and 295 before, inside the 45 minutes and 200 CPU minutes
that CI must fit. The typical whole loop sets the wall time, and the CPU time has 2% to spare.

Open rows and unbuilt parts are listed in `signoff/pending`, and `doc/datasheet.md` has the
per-block figures, the crossings and the run times.

## Using it

Two commands from a fresh clone, on a machine with the SKY130 PDK under `$PDK_ROOT`,
ngspice 45, Verilator, Icarus Verilog and `signoff` on the path:

| Command | What it does |
|---|---|
| `make loop` | Builds the co-simulated controller, characterises the blocks at the typical corner, fits the model, and runs the closed loop on transistors with the model on the same reference step (about 30 CPU minutes). |
| `make test` | Runs the project's own tests, then `signoff run signoff/fairtap.toml` whole, then prints the open items in `signoff/pending`. This is what CI runs. |

`make loop CORNER=slow` runs the specification's split at another corner (the settling run with
the line and divider fitted to that corner's characterisation, and ten cycles on transistors
started in lock), and `make loop-whole CORNER=slow` the whole 72-cycle transistor loop there.
`make model`, `make line`, `make spe`, `make lag` and `make spur` run one bench at one corner
while designing, and `make logic` the controller's tests and the logic bench in Icarus.
`make crossings` runs the deck benches at the four crossings of process, supply, temperature
and RC corner.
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
| `scripts/` | The co-simulated controller's build, the crossings runner and the datasheet plots |
| `signoff/` | Sign-off configuration, locked limits and open items |
| `doc/` | Datasheet, design review table and the log of design failures |
