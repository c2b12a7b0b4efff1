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
extraction: Magic, capacitance only, the parallel fingers of each transistor merged, written in a
fixed order. The other blocks are schematics with junction areas and estimated wire loads, and
figures marked model come from the real-number model on parameters measured from those circuits
at the same corner. In the table, "extracted line" marks the figures of benches that run the
drawn line. signoff itself calls every such row of the design's configuration "met on the
schematic", because vbias, vwin and the other blocks beside the line are not drawn; the rows
`*_line_extracted` show that each command bench had the extraction. "CI run" is the whole
`.ci/run` on a clean clone of commit 53749c7, whose `signoff run signoff/fairtap.toml` and
`signoff run signoff/vcdl.toml` made every figure below.

| Row of the specification | Limit | Typical | Slow | Fast | Run | Status |
|---|---|---|---|---|---|---|
| Fastest line delay, band 0 at Vhi | at most 7.1 ns | 4.74 ns | 6.16 ns | 3.61 ns | CI run, line, extracted line (both configurations) | met |
| Slowest line delay, band 3 at Vlo | at least 9.1 ns | 16.2 ns | 18.4 ns | 13.7 ns | CI run, line, extracted line | met |
| Overlap of adjacent bands | at least 10% | 81.1% | 67.4% | 88.3% | CI run, line, extracted line | met |
| Reference range with no band for the search, worst of 12 mismatch samples (project row) | 0 MHz | 0 MHz | 0 MHz | 0 MHz | CI run, spe, vwin's own trip points, extracted stages | met |
| Static phase error, nominal devices | at most 15 ps | 5.8 ps | 5.6 ps | 6.0 ps | CI run, spe, extracted stages | met |
| Static phase error, worst of 12 mismatch samples | at most 15 ps | 12.3 ps | 16.0 ps | 21.2 ps | CI run, spe, extracted stages | open after four attempts |
| Loop bandwidth, every band and window end, 110 to 140 MHz (model) | 1.5 to 8 MHz | 1.94 to 7.80 MHz | 1.33 to 5.05 MHz | 1.73 to 13.0 MHz | CI run, model, extracted line | open, no attempt yet |
| Cold start with band search, worst of 110, 125 and 140 MHz (model) | at most 5 us | | 2.32 us | | CI run, model, extracted line | met |
| Lock, tap 16 against the reference, cycles 40 to 47 | at most 15 ps | 2.91 ps | 0.56 ps | 6.72 ps | CI run, loop, split settling run fitted to the extracted line | met |
| Duty cycle, every lane tap | 47 to 53% | 49.56 to 50.29% | 49.96 to 51.07% | 48.87 to 49.34% | CI run, loop, check run, extracted line | met |
| Duty cycle, every lane tap, 140 MHz, the four crossings of -40 and 125 C with 1.71 and 1.89 V (project row) | 47 to 53% | 48.71 to 50.67% | 48.59 to 51.18% | 48.34 to 50.36% | CI run, lanes, extracted line | met |
| Spacing error, farthest lane, nominal devices | at most 30 ps | 6.44 ps | 13.1 ps | 8.05 ps | CI run, loop, check run, extracted line | met |
| Spacing error, farthest lane, worst of 6 mismatch samples | at most 30 ps (15 ps stretch) | 43.1 ps | | | CI run, quad, extracted line | open after three attempts, stretch missed |
| Power | at most 12 mW | 5.43 mW | | | CI run, loop, check run, extracted line | met |
| Model against transistors, 100 ps step | at most 20% | 0.87% | 0.67% | 1.15% | CI run, loop, settling run fitted to the extracted line | met |
| Random jitter, farthest lane tap, 10 kHz to 250 MHz (estimate) | at most 10 ps rms (6 ps stretch) | | 2.88 ps | | CI run, jitter, kick sensitivities and `.noise` on the extracted stage cell | met, stretch met |
| Logic bench failures and cases (model) | 0 and at least 6 | 0 of 12, one listed miss | | | CI run, logic | met |
| Controller reset, unknown outputs | 0 | 0 | | | CI run, logic | met |
| Controller setup and hold slack, flow's slow and fast corners, 5% derate | at least 0 ns | 0.339 and 0.127 ns | | | CI run, flow, routed by the stock OpenROAD flow | met |
| Controller routing violations | 0 | 0 | | | CI run, flow | met |

The drawn line is clean: `signoff run signoff/vcdl.toml` ends SIGNOFF PASS with zero DRC errors
in the kit's KLayout deck and in Magic's full rules, an LVS match with netgen for the line and
its stage cell, 3017 um2, its one row met on the extraction at every corner, and its planted
fault (a band capacitor's bottom plate left unjoined) caught by LVS. Two builds of the layout
from source give the same extraction byte for byte.

The loop runs the specification's split at every corner. The check run on transistors holds
vctrl at the model's lock point, steers the hold to the transistors' own lock point and releases
it, so it starts in lock at every corner (first error within 2.7, 10.6 and 7.4 ps of its command
at typical, slow and fast), and the duty, spacing and power come from four settled cycles there.
The model's own lock point lies 4 to 47 ps off the held transistor line. `make loop-whole` runs
the whole 60-cycle transistor loop.

The random jitter is an estimate from charge-kick sensitivities and `.noise` at the cycle's bias
points (2.9 ps at slow, the line's stages 2.4 ps of it), well inside the plan's budget of 7.9 ps.
The controller is routed by the stock OpenROAD flow with no violation and positive slack at its
slow and fast corners. Every part of the specification is now built.

The design's configuration ended SIGNOFF OPEN, every failure on the list of open items, with
its three planted faults caught. Four rows stay open: the static phase error under mismatch
(four attempts), the quadrature spacing under mismatch (three attempts; the drawn stage's
starve device sets most of it), the loop bandwidth at slow and fast (no attempt yet) and one
listed miss of the logic bench. The spine's repeaters carry equal effort in both stages, so the
duty cycle at every lane tap holds 48.3 to 51.2% at the twelve crossings of the supply and
temperature ends with typical, slow and fast transistors (lane duty bench). vwin's reference diode and comparators are sized for offset, so
in every mismatch sample at every corner the band search finds a band for the whole 110 to
140 MHz range. `signoff run --release` was tried on both configurations: the drawn line's passes,
and the design's fails on exactly the open rows.

The CI run on commit 53749c7, with nothing else on the machine, took 19.8 minutes on eight cores
and 130 CPU minutes (about 65 minutes on two cores, an estimate from CPU divided by two), within
the 45 minutes and 200 CPU minutes. The lane duty bench's twelve runs took about 29 minutes together. The
CI run on commit edfe77d, without that bench, took 86 CPU minutes, and the same benches had
taken 235 in the run on commit 61597f6, so that machine ran about 2.7 times slower than this one,
and on a machine of that speed the run would be well over its 200 CPU minutes. The datasheet's
run-time table says where the time goes, and `signoff/pending` keeps the item open. A second
CI run, on commit baa0c1e after a change of the measurement code alone, gave every figure the
same and took 24.1 minutes and 155 CPU minutes on the same machine, whose speed moves between
runs.

Open rows are listed in `signoff/pending` with their best figures and attempts, and
`doc/datasheet.md` has the per-block figures, the drawn line and the controller, the jitter
estimate, the crossings on the drawn line and the run times.

## Using it

Two commands from a fresh clone, on a machine with the SKY130 PDK under `$PDK_ROOT`,
ngspice 45, Verilator, Icarus Verilog, Magic, Netgen, KLayout and `signoff` on the path:

| Command | What it does |
|---|---|
| `make loop` | Builds the co-simulated controller, draws and extracts the line (`make layout`), characterises the blocks at the typical corner on the line's extraction as the sign-off run does, fits the model, and runs the specification's split: the settling run with the line and divider fitted to the corner's characterisation, and the check run on transistors alone, started in lock, with the model on the same reference step (about 20 CPU minutes at typical). It stops with an error if the extraction is missing. |
| `make test` | Runs the project's own tests, draws and extracts the line (`make layout`), then `signoff run signoff/fairtap.toml` whole beside `signoff run signoff/vcdl.toml`, then prints the open items in `signoff/pending`. This is what CI runs. |

`make loop CORNER=slow` runs the same at another corner, and `make loop-whole CORNER=slow` the
whole 60-cycle transistor loop there (25 to 50 CPU minutes at 72 cycles). `make model-params` rewrites the
logic bench's parameter file `tests/cases/model_typical.params` from the model bench at typical.
`make model`, `make line`, `make spe`, `make lag` and `make spur` run one bench at one corner
while designing, and `make logic` the controller's tests and the logic bench in Icarus.
`make crossings` runs the deck benches at the four crossings of process, supply, temperature
and RC corner.
`make flow` takes the controller through the stock OpenROAD flow on sky130hd and prints its
slack and routing figures, and `make flow-plot` redraws its picture. `make jitter-plot` runs the
jitter estimate at the slow corner and redraws its phase noise plot, and `make budget` prints
the plan's jitter budget with its comparison factor against a ring PLL.
`make layout` draws the line into `build/gds` and writes its extraction for simulation, and
`make layout-plot` redraws its picture in `doc/plots/` with KLayout.
`make loop-behavioural` runs the loop with every analog block behavioural; its figures are
behavioural, never a row's. `make plots` redraws the tuning curves and the lock transient in `doc/plots/` from the last `make test` (it needs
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
| `bench/` | ngspice decks, command benches (`model.py` for the model and loop benches, `spe.py`, `quad.py`, `jitter.py`, `lag.py`, `spur.py`), the lane duty deck's post step (`lanes.py`), the logic bench and the co-simulation wrapper |
| `python/` | Waveform and noise measurements (`fairtap_meas`), the characterisation and the closed-loop runner (`fairtap_bench`), and the flow's report reader (`fairtap_flow`) |
| `tests/` | pytest tests of the measurements, the controller's Icarus tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `layout/` | The Magic script that draws the line and the one that extracts it for simulation |
| `flow/` | The controller's OpenROAD flow settings, constraints and run script |
| `budget/` | The jitter budget program and the plan's budget |
| `scripts/` | The co-simulated controller's build, the crossings runner, the datasheet plots and the layout picture |
| `signoff/` | Sign-off configuration, locked limits and open items |
| `doc/` | Datasheet, design review table and the log of design failures |
