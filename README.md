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

The delay line is drawn (`layout/vcdl.tcl`) and every bench that uses it simulates its
extraction: Magic, capacitance only, the parallel fingers of each transistor merged. The other
blocks are schematics with junction areas and estimated wire loads, and figures marked model come
from the real-number model on parameters measured from those circuits at the same corner. In the
table, "extracted line" marks the figures of benches that run the drawn line. signoff itself calls
every such row "met on the schematic", because vbias, vwin and the other blocks beside the line
are not drawn; the rows `*_line_extracted` show that each command bench had the extraction.
"CI run" is the whole `.ci/run` on a clean clone of commit 55098fe, whose
`signoff run signoff/fairtap.toml` and `signoff run signoff/vcdl.toml` made every figure below.
The commit after it changes only documents and the wording of the open items. An earlier CI run
on commit f07f6ba gave the same figures except the static phase error (see the datasheet).

| Row of the specification | Limit | Typical | Slow | Fast | Run | Status |
|---|---|---|---|---|---|---|
| Fastest line delay, band 0 at Vhi | at most 7.1 ns | 4.78 ns | 6.20 ns | 3.64 ns | CI run, line, extracted line (both configurations) | met |
| Slowest line delay, band 3 at Vlo | at least 9.1 ns | 16.5 ns | 18.7 ns | 14.0 ns | CI run, line, extracted line | met |
| Overlap of adjacent bands | at least 10% | 81.5% | 68.0% | 88.6% | CI run, line, extracted line | met |
| Static phase error, nominal devices | at most 15 ps | 5.6 ps | 6.5 ps | 6.1 ps | CI run, spe, extracted stages | met |
| Static phase error, worst of 12 mismatch samples | at most 15 ps | 14.8 ps | 15.8 ps | 21.9 ps | CI run, spe, extracted stages | open after four attempts |
| Loop bandwidth, every band and window end, 110 to 140 MHz (model) | 1.5 to 8 MHz | 1.94 to 7.92 MHz | 1.33 to 5.05 MHz | 1.66 to 13.5 MHz | CI run, model, extracted line | open, no attempt yet |
| Cold start with band search, worst of 110, 125 and 140 MHz (model) | at most 5 us | 2.01 us | 2.32 us | 2.34 us | CI run, model, extracted line | met |
| Lock, tap 16 against the reference, cycles 40 to 47 | at most 15 ps | 4.22 ps | 0.14 ps | 6.56 ps | CI run, loop, extracted line (slow and fast: split settling run, fitted to the extracted line) | met |
| Duty cycle, every lane tap | 47 to 53% | 49.14 to 49.47% | 49.19 to 50.44% | 48.43 to 49.93% | CI run, loop, extracted line (slow and fast: check run) | met |
| Spacing error, farthest lane, nominal devices | at most 30 ps | 5.24 ps | 14.1 ps | 25.3 ps | CI run, loop, extracted line (slow and fast: check run) | met |
| Spacing error, farthest lane, worst of 6 mismatch samples | at most 30 ps (15 ps stretch) | 30.9 ps | | | CI run, quad, extracted line | open after one attempt |
| Power | at most 12 mW | 4.42 mW | | | CI run, loop, extracted line | met |
| Model against transistors, 100 ps step | at most 20% | 2.71% | 0.68% | 1.45% | CI run, loop, extracted line | met |
| Random jitter | at most 10 ps rms | | | | jitter estimate | not built |
| Logic bench failures and cases (model) | 0 and at least 6 | 0 of 12 | | | CI run, logic | met |
| Controller reset, unknown outputs | 0 | 0 | | | CI run, logic | met |

The drawn line is clean: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an
LVS match with netgen, 3017 um2, and its planted fault (a band capacitor's bottom plate left
unjoined) is caught by LVS. Its wiring made it 31% slower than the schematic that had been sized
on wire estimates, so every stage's starve devices and switches are now 1.5 times wider; the
datasheet compares the three.

The loop bandwidth row, met before, is open again. A fault in the model had hidden its spread: its
delay gain read half the slope where the line's table starts at Vlo, which was so at typical and
fast before. With the gain taken on the table's inner side, the same parameters of the previous
CI run (commit 68726bf) give 12.6 MHz at fast, and the drawn line 13.5 MHz at fast and 1.33 MHz
at slow. The spread of beta across the window must come down, through the window or the pump
current's shaping. The quad bench's worst of six samples is 30.9 ps at typical, just over its
30 ps, with up to 6 ps of loop residual left in its judged cycles.

The CI run ended SIGNOFF OPEN on both configurations (every failure on the list of open
items), with the three planted faults of the design and the layout fault caught, in 50.1
minutes on eight cores and 297 CPU minutes. That is over the 45 minutes and 200 CPU minutes
that CI must fit, and on a two-core machine it would pass CI's 120 minutes: the extracted line
costs about 1.3 times the schematic's CPU in every bench, and the quad bench and the drawn line's
own configuration are new. This is listed in `signoff/pending` with where the time goes.

At typical the loop bench runs the whole 72-cycle loop on transistors. On the extracted line
that run took 30.8 minutes on one core, just past the 30 minutes after which the specification
lets its split serve instead; the split was not yet taken at typical. At slow and fast it runs
the split: the settling run with the line and divider
behavioural and fitted to that corner's characterisation, and beside it twelve cycles on
transistors alone, started with tap 16 100 ps late against the lock point that the model
expects, which show the correction and the edge count and give the duty cycle and spacing.

Open rows and unbuilt parts are listed in `signoff/pending`, and `doc/datasheet.md` has the
per-block figures, the drawn line, the crossings and the run times.

## Using it

Two commands from a fresh clone, on a machine with the SKY130 PDK under `$PDK_ROOT`,
ngspice 45, Verilator, Icarus Verilog, Magic, Netgen, KLayout and `signoff` on the path:

| Command | What it does |
|---|---|
| `make loop` | Builds the co-simulated controller, draws and extracts the line (`make layout`), characterises the blocks at the typical corner on the line's extraction as the sign-off run does, fits the model, and runs the closed loop on transistors with the model on the same reference step (about 30 CPU minutes). It stops with an error if the extraction is missing. |
| `make test` | Runs the project's own tests, draws and extracts the line (`make layout`), then `signoff run signoff/fairtap.toml` whole beside `signoff run signoff/vcdl.toml`, then prints the open items in `signoff/pending`. This is what CI runs. |

`make loop CORNER=slow` runs the specification's split at another corner (the settling run with
the line and divider fitted to that corner's characterisation, and ten cycles on transistors
started in lock), and `make loop-whole CORNER=slow` the whole 72-cycle transistor loop there.
`make model`, `make line`, `make spe`, `make lag` and `make spur` run one bench at one corner
while designing, and `make logic` the controller's tests and the logic bench in Icarus.
`make crossings` runs the deck benches at the four crossings of process, supply, temperature
and RC corner.
`make layout` draws the line into `build/gds` and writes its extraction for simulation, and
`make layout-plot` redraws its picture in `doc/plots/` with KLayout.
`make loop-behavioural` runs the loop with every analog block behavioural; its figures are
behavioural, never a row's. `make plots` redraws the tuning curves in `doc/plots/` (it needs
matplotlib).

The project needs `signoff`, the sign-off tool installed on this kind of machine. It
judges every bench against the locked limits in `signoff/fairtap.limits.toml`, and the drawn
line alone against `signoff/vcdl.limits.toml`. Only a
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
| `layout/` | The Magic script that draws the line and the one that extracts it for simulation |
| `scripts/` | The co-simulated controller's build, the crossings runner, the datasheet plots and the layout picture |
| `signoff/` | Sign-off configuration, locked limits and open items |
| `doc/` | Datasheet, design review table and the log of design failures |
