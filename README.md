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
is not drawn yet. "CI run" is the whole `.ci/run` on a clean clone of commit 52b75c5, whose
`signoff run signoff/fairtap.toml` made the figures so marked. That commit had a 50 mV band search
guard and counted unreachable false-lock starts as model failures; the present commit narrows
the guard to about 40 mV and counts those starts apart, and the figures that this moves are given
from the runs named below.

| Row of the specification | Limit | Typical | Slow | Fast | Run | Status |
|---|---|---|---|---|---|---|
| Fastest line delay, band 0 at Vhi | at most 7.1 ns | 4.71 ns | 6.20 ns | 3.52 ns | CI run, line | met |
| Slowest line delay, band 3 at Vlo | at least 9.1 ns | 20.9 ns | 24.2 ns | 17.3 ns | CI run, line | met |
| Overlap of adjacent bands | at least 10% | 69.9% | 47.5% | 81.7% | CI run, line | met |
| Static phase error, nominal devices | at most 15 ps | 2.8 ps | 10.3 ps | 6.1 ps | CI run, spe | met |
| Static phase error, worst of 12 mismatch samples | at most 15 ps | 21.4 ps | 38.1 ps | 18.5 ps | CI run, spe | open after three attempts |
| Loop bandwidth, every band and window end, 110 to 140 MHz (model) | 1.5 to 8 MHz | 2.36 to 3.91 MHz | 1.70 to 5.80 MHz | 2.98 to 5.88 MHz | CI run, model | met |
| Cold start with band search, worst of 110, 125 and 140 MHz (model) | at most 5 us | 2.01 us | 2.50 us | 2.26 us | CI run, model | met |
| Lock, tap 16 against the reference, cycles 40 to 47 | at most 15 ps | 2.24 ps | 17.4 ps | 3.83 ps | CI run, loop (slow and fast: split settling run; fast see below) | slow missed, listed |
| Duty cycle, every lane tap | 47 to 53% | 49.29 to 49.38% | 49.13 to 50.44% | 48.99 to 49.30% | CI run, loop | met |
| Spacing error, farthest lane, nominal devices | at most 30 ps | 1.30 ps | 15.8 ps | 3.67 ps | CI run, loop | met |
| Power | at most 12 mW | 3.99 mW | | | CI run, loop | met |
| Model against transistors, 100 ps step | at most 20% | 1.15% | 3.63% | 3.30% | CI run, loop | met |
| Spacing error, mismatch | at most 30 ps | | | | quad bench | not built |
| Random jitter | at most 10 ps rms | | | | jitter estimate | not built |
| Logic bench failures and cases (model) | 0 and at least 6 | 0 of 11 | | | CI run, logic | met |
| Controller reset, unknown outputs | 0 | 0 | | | CI run, logic | met |

At typical the loop bench runs the whole 72-cycle loop on transistors. At slow and fast it runs
the specification's split: the settling run with the line and divider behavioural and fitted to
that corner's characterisation (every other block on transistors), which gives lock, duty,
spacing and the comparison with the model, and ten cycles on transistors alone started in lock.
Those showed four edges a cycle at the farthest lane at every corner run, and tap 16's error
falling from 54.2 to 4.7 ps (typical, whole loop) and from 22.8 to -3.5 ps (slow). beta fitted to
the step response reads 0.187 on transistors and 0.185 in the model at typical (ratio 0.99), and
0.167 and 0.147 at slow (ratio 0.88). At fast the CI run's loop bench stopped after its settling
run, because a first look at beta from the preset's decay could not be fitted there (the loop
overshoots), and that fit no longer stops the bench. Its fast figures were computed afterwards
from the same run's waveforms, with the ten-cycle check and the model comparison rerun on that
run's parameters and netlist: four edges a cycle, tap 16's error falling from 8.6 to 2.4 ps, and
beta 0.288 on transistors and in the model (ratio 1.00). The loop locks in band 1 at 125 MHz at typical and fast
and in band 0 at slow.

The slow corner's lock error, 17.4 ps, misses its 15 ps. Its cycle errors scatter from -10.7 to
-17.4 ps around the detector's offset at slow, and the last landing read 12.4 ps there from the
whole transistor loop on the earlier detector. It is listed in `signoff/pending`.

That CI run ended SIGNOFF FAIL, and took 74.6 minutes on eight cores and 361 CPU minutes,
well past the 45 and 200 that CI must fit (listed). Its failures outside the pending list were
these, and each is changed in the present commit: model_assertions at fast (starts at two and
three periods that the line cannot reach were counted as failures, and are now counted apart,
0 failures on that run's parameters), band_guard_overlap at slow (8.6%, now 15.5% with the 40 mV
guard, line bench rerun at slow), every loop row at fast (the bench stopped on the preset-decay
fit, now reported and left out, figures above), the vwin fault's patch (made for the earlier
resistor lengths, now made again and applied by hand), and the logic fault (dropping s4 from the
lock pattern is no longer caught, because s5 also reads 1 at three periods; the logic fault is
now a band search that ignores vguard, which a new logic-bench case catches). The whole sign-off
run was not repeated on the present commit.

Open rows and unbuilt parts are listed in `signoff/pending`, and `doc/datasheet.md` has the
per-block figures, the crossings and the run times.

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
