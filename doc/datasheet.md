# fairtap datasheet

fairtap turns a 110 to 140 MHz reference into four clock phases at four times its
frequency, 90 degrees apart, and delivers them to four lanes on a 200 um pitch. Sixteen
current-starved stages form a delay line that the loop holds at exactly one reference
period, so each tap lags the previous one by T/16 (500 ps at 125 MHz). Tap p rises at
p·T/16, and four pulse-set, pulse-reset latches turn the taps into the phases: taps p,
p+4, p+8 and p+12 set phase p, and taps p+2, p+6, p+10 and p+14 reset it. Because the
line never closes on itself, a stage's timing error leaves with the next reference edge
instead of accumulating as in a ring oscillator.

Every figure below names the run that made it and says whether it comes from the model, the
schematic or the extracted layout. The delay line is drawn, and every bench that uses it
simulates its extraction. The other blocks are schematics in `spice/` with junction areas and
estimated wire loads.

## Operation

The line's delay falls as vctrl rises. vwin makes its own window, Vlo = Vthn + 0.32 V and
Vhi = Vthn + 0.55 V (about 0.92 and 1.15 V at the typical corner), from a diode of the starve
device's type, so the window follows the NMOS threshold over process and temperature. The diode
is sixteen units in four series strings and the three comparators have large input pairs, so
mismatch moves Vlo and the guard by about 5 mV rms and Vhi by about 10 mV rms (schematic vwin,
12 samples a corner in the spe bench of the CI run). Two band bits switch one and two units of
MIM capacitance onto the first inverter of every stage. Band 0 is the fastest.

The detector compares tap 16 with the next reference edge as seen at tap 0, through two
identical buffers (pfdbuf0 and pfdbuf16). Its reset passes through two starved inverters on
vctrl and vbp, so the up and down pulses follow the stage delay across corners. An arming
flip-flop clocked by tap 8 releases both detector flip-flops together, which pairs the
edges correctly for any line delay below two periods. The pump's down current is a copy of
the line's starve current (istarve) scaled by band, and a replica amplifier makes the up
current equal at the present vctrl. This keeps the per-cycle loop gain beta = Kd·Icp/Cf
nearly the same in every band. The loop filter is one 4.8 pF MIM capacitor (5.1 pF on vctrl with the line's gates).

The controller runs from clk_half, which divides the squared reference, so it keeps
running whatever the line does. Reset raises park, which pulls vctrl to VDD (the shortest
delay), and clears arm, both without a clock edge.

### Calibration and lock

With enable set, the controller parks the line in band 0 for eight clk_half cycles and then
drops park and arms the detector. This is a trial. The loop pulls vctrl down from VDD and
adds delay until tap 16 meets the next reference edge. A band that cannot reach one period
inside the window shows vlow, and two vlow samples in a row reject it: the controller moves
to the next band and parks again. Because every trial starts at the shortest delay, the loop
only ever adds delay and cannot settle at two or three periods.

Lock is asserted after lock_count + 1 consecutive good samples (32 by default). A good
sample reads s4 = 0, s5 = 0, s11 = 1, s15 = 1 and s17 = 0 with vlow and vhigh both low. The
samples of taps 4, 5 and 11 rule out a line at two or three periods for a reference duty of 40
to 60%, and those of taps 15 and 17 hold tap 16 within a stage of the reference. When a trial reaches lock the band is accepted only if vguard is low,
that is, vctrl sits at least the guard above Vlo. A lock inside the guard rejects the band as
vlow would, so a locked loop keeps room for drift before vlow drops it. With nominal devices the
guard is 36 to 45 mV, about twice what a 5% supply rise with 50 C of heating moves a lock point
(up to 19 mV at typical, 16 mV at slow and 13 mV at fast, on the schematic line of commit
2f9e536, when the guard was sized); vwin's
mismatch moves the guard's height by 7 to 8 mV rms (Band search under mismatch), so a part whose
guard sits low keeps less room. A move across both whole ranges at once, from -40 C and 1.71 V to
125 C and 1.89 V, takes the lock point below Vlo and vlow drops lock, though the phases stay right;
a restart or auto_relock then searches the bands again.

The search ends with cal_fail, park asserted and arm low, in three cases:

| Case | Detected by |
|---|---|
| Reference slower than band 3 covers | band 3 rejected |
| Reference faster than band 0 reaches at Vhi | vhigh on all 64 samples from the 33rd to the 96th cycle of a band 0 trial |
| No lock | 128 clk_half cycles in one trial |

Once locked, unlock_count + 1 consecutive bad samples (4 by default), or one vlow or vhigh
sample, drop lock and set lol_sticky. With auto_relock set the search restarts from band 0.
Without it the loop stays armed in its band (the hold state) and lock returns by the same
rule while the reference keeps running and vctrl stays inside the window. A reference that stops
leaves the detector pulling vctrl down through the whole gap and stops clk_half, and a line left
longer than two periods defeats the arming on tap 8. When the reference returns the controller
sees vlow and drops lock, and lock returns only through a restart: the restart bit, clearing and
setting enable, or auto_relock. While the reference is absent the lock output holds its last
value, so the SoC must check it with its own clock.

In manual mode the band comes from CTRL and the detector is armed at once without parking.
Lock detection still runs, but there is no search and no cal_fail. The transistor loop bench
uses this mode to start near lock.

## Pins

| Pin | Direction | Description |
|---|---|---|
| ref_in | in | Reference clock, 110 to 140 MHz |
| lane0_ph0 … lane3_ph3 | out | Sampler clock inputs of the four lanes, four phases each |
| band0, band1 | in | Band select, from the controller |
| park | in | Pulls vctrl to VDD, from the controller |
| arm | in | Enables the detector, from the controller |
| clk_half | out | Reference divided by two, the controller's clock |
| vlow, vhigh | out | vctrl below Vlo, above Vhi |
| vguard | out | vctrl below the band search's guard, 36 to 45 mV above Vlo with nominal devices; vwin's mismatch moves that height by 7 to 8 mV rms (spe bench, CI run) |
| s4, s5, s11, s15, s17 | out | Taps 4, 5, 11, 15 and 17 sampled at tap 0 |
| VDD, VSS | supply | 1.8 V ± 5% |

## Registers

The register port (addr[1:0], wdata[7:0], we, rdata[7:0]) is synchronous to clk_half. Writes
during reset and at the first two clk_half edges after its release are ignored. lol_sticky is
cleared by a CTRL write with restart or by clearing enable, and cal_fail is left only the
same two ways.

| Address | Name | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 auto_relock, 2 manual, 4:3 manual_band, 5 restart (self-clearing) |
| 1 | STATUS | 0 lock, 1 lol_sticky, 2 cal_fail, 4:3 band, 7:5 state (0 idle, 1 park, 2 trial, 3 manual, 4 locked, 5 hold, 6 fail) |
| 2 | LOCKCFG | 4:0 lock_count (reset 31), 7:5 unlock_count (reset 3) |
| 3 | ID | 0xD1 |

## Results

The rows of the specification, with the runs that made them, are in the README. The figures
below add the detail behind them. "CI run" is the whole `.ci/run` on a clean clone of commit
53749c7 unless a section names another run. The delay line is its drawn layout's extraction
(capacitance only, fingers merged)
in every bench that uses it, marked extracted; the other blocks are schematics with junction
areas and estimated wire loads. Figures marked model come from the real-number model on the
parameters that the same run measured.

### Line tuning

Tap 0 to tap 16 delay of a rising edge (ns) at the typical corner, with every tap loaded by
the real combiner, detector and sampler, as the model bench measured and fitted it on the
extracted line in the CI run on commit 5797c86. The window is 0.923 to 1.145 V here, and the band search's guard
0.963 V.

| vctrl (V) | band 0 | band 1 | band 2 | band 3 |
|---|---|---|---|---|
| 0.925 | 9.57 | 11.84 | 13.85 | 15.91 |
| 0.950 | 8.51 | 10.49 | 12.25 | 14.03 |
| 1.000 | 6.96 | 8.51 | 9.92 | 11.31 |
| 1.050 | 5.93 | 7.19 | 8.36 | 9.49 |
| 1.100 | 5.22 | 6.28 | 7.28 | 8.24 |
| 1.150 | 4.73 | 5.65 | 6.51 | 7.34 |

The plot shows the same rising-edge tables of the extracted line from the model bench in the
CI run on commit 5797c86 (`make plots`), with the window marked.

![Line tuning](plots/tuning.png)

### Line rows

From the line bench in the CI run, on the extracted line. The bench sets vctrl from vwin's
reference nodes, which lie about 1 mV under the comparators' trip points. The guard figures take
the faster band of each pair at the band search's guard instead of Vlo. The drawn line's own configuration
ran the same bench on the same extraction and gave the same fastest delays.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Fastest delay, band 0 at Vhi | 4.74 ns | 6.16 ns | 3.61 ns |
| Slowest delay, band 3 at Vlo | 16.2 ns | 18.4 ns | 13.7 ns |
| Band overlap, least pair | 81.1% | 67.4% | 88.3% |
| Guard overlap, least pair | 47.0% | 35.7% | 51.1% |
| Slowest delay the search accepts, band 3 at the guard | 13.2 ns | 15.8 ns | 10.6 ns |
| Stage delay spread | 1.45 ps | 2.02 ps | 1.36 ps |

### Drawn line

The line is the one drawn block. `layout/vcdl.tcl` places the kit's Magic device generators
into one stage cell and puts eighteen copies of it side by side at a 13.8 um pitch, so every tap
sees the same wiring. Each stage has its two starved inverters in an NMOS and a PMOS row, the two
tap buffers beside them, and the three 2 x 2 um MiM band units over the NMOS row with their
switches. vctrl, vbp, band0 and band1 run through every stage on met3 between the rows, VDD and
VSS on met1 at the edges with the substrate and well taps under them, and tap, mid, tapbuf and
pfdbuf leave each stage on met2 at its top edge. The GDS is written to `build/gds` by
`make layout` and is never committed.

![Drawn line, first two stages](plots/vcdl_layout.png)

`signoff run signoff/vcdl.toml` in the CI run: SIGNOFF PASS, with zero DRC errors in the kit's
KLayout deck and in Magic's full rules and an LVS match with netgen for the line and for its stage
cell alone, area 3017 um2 (the stage cell 170 um2) and 998 fF of wiring. Its one row, the fastest
delay (band 0 at Vhi), is judged on the extraction by `bench/line_fastest.sp`, a single transient
of the line bench's point with the schematic vbias and vwin included by the deck. The planted
layout fault, a band capacitor's bottom plate left unjoined, fails LVS. Each mid
node carries about 7.6 fF of wiring, each tap 6.8 fF, and the floating bottom plates of band 0
about 2.7 fF (bot1) and 5.1 fF (bot2); the schematic had carried 2 fF on mid and tap. The
benches simulate the project's own C-only Magic extraction (`layout/vcdl_extract.tcl`), in
which each transistor's parallel fingers are one device with their junction areas summed: the
same 324 transistors as Magic's netlist (504 fingers). Before the switches were widened, a line
bench at typical gave the same delays on both netlists to every printed digit, for 28% less CPU
time on ours. signoff checks that it matches the schematic before any bench
uses it. The stage cell is written and extracted alone as well, for the spe bench's short lines.
The script writes every element sorted and renumbered, so two builds from source give the same
netlist byte for byte (`tests/test_layout_repeat.py`). Before, Magic's capacitor order changed
from run to run and moved the spe figures by up to 2 ps.

The drawn wiring made the line 31% slower than the schematic that had been sized on wire
estimates (fastest delay 8.14 ns at slow against 7.1 ns), so every stage's starve devices and
switches are now 1.5 times wider. The table puts the three side by side.

| Figure | Schematic, 2 fF estimates (CI run on 68726bf) | Drawn, same sizes (first drawing, not committed, `signoff run signoff/vcdl.toml`) | Drawn, 1.5 times wider (CI run on commit 5797c86) |
|---|---|---|---|
| Fastest delay, typical / slow / fast | 4.71 / 6.20 / 3.52 ns | 6.19 / 8.14 / 4.62 ns | 4.78 / 6.20 / 3.64 ns |
| Stage delay spread, typical / slow / fast | 2.49 / 2.78 / 2.30 ps | 2.53 / 3.33 / 2.38 ps | 1.43 / 2.07 / 1.17 ps |
| Least guard overlap, typical / slow / fast | 35.1 / 15.5 / 43.4% | 43.2 / 29.5 / 48.7% | 47.3 / 36.4 / 51.2% |
| 125 MHz lock point, typical / slow / fast | band 1 at 1.044 V / band 0 at 1.002 V / band 1 at 0.984 V | not run | band 0 at 0.964 V / band 0 at 1.001 V / band 1 at 0.969 V |
| beta on the 100 ps step, typical / slow / fast | 0.174 / 0.158 / 0.276 | not run | 0.214 / 0.158 / 0.276 |

The widening moved the lock points back near the schematic's, and the 125 MHz lock point at
typical now sits 1 mV above the guard, in band 0, so a mismatch sample may lock there in band 0
or band 1 (the quad bench saw both). In the design's own configuration signoff calls every row
on these benches "met on the schematic", because the blocks beside the line are not drawn; the
rows `*_line_extracted` record that each command bench had the extraction.

### Model

The model bench measures every block at its corner, writes the parameter file and runs the
model. The line runs take an 80 ps maximum step, and three of the four bands run with the
combiner kept only up to its latches' first inverters, each loaded with the 6 fF of the deskew
pair it stands for, which loads the taps as the whole combiner does (delays within 0.1 ps of it
at a 40 ps step, slow, band 2). The bias lag's two small vctrl steps run on their own in band 0,
after one level near them. Its figures in the CI run:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Loop bandwidth, smallest and largest (model) | 1.94 to 7.80 MHz | 1.33 to 5.05 MHz | 1.73 to 13.0 MHz |
| beta over bands and window ends (model) | 0.105 to 0.295 | 0.073 to 0.203 | 0.094 to 0.442 |
| Cold start, worst of 110, 125 and 140 MHz (model) | 2.03 us | 2.32 us | 2.34 us |
| Capacitance on vctrl | 5.51 pF | 6.06 pF | 4.98 pF |
| Bias lag time constant | 0.65 ns | 0.74 ns | 0.52 ns |
| Detector reset pulse | 210 ps | 266 ps | 163 ps |
| Detector and pump offset, nominal | +3.9 ps | +1.5 ps | -6.7 ps |
| Characterisation CPU | 3.6 min | 3.8 min | 5.4 min |

The bandwidth rows are those of the corrected model, which takes the line's gain on the inner
side at an end of its table; before, a centred step off the table's end read half the slope at
Vlo wherever the table started there (typical and fast in the CI run on commit 68726bf). The
spread of beta across the window now misses the row at slow (Vhi) and fast (band 0 at Vlo), and
is listed as open. The detector's offset comes from the whole drawn line now; the stand-in stages
used before gave a bent charge curve that read 6.8 against 1.7 ps at typical.

The line reaches from band 3 at the search's guard to band 0 at Vhi, which is 75.5 to 211 MHz at
typical, 63.4 to 162 MHz at slow and 94.8 to 277 MHz at fast (line bench, extracted). The model
locked from a cold start at 110, 125 and 140 MHz at every corner and read 0 failed assertions.
It was not run at the ends of that range.

### Closed loop

The loop bench characterises the blocks at its corner as the model bench does, but runs the line
only in band 0, in the combiner's band 1 and in any further band up to the one that locks at
125 MHz, and leaves the other bands out of its parameter file. It takes the lock point, Kd and
band from those tables. At every corner it runs the specification's split, two runs side by side.

The settling run covers 60 reference cycles in manual mode from a preset 100 ps error, judged
over cycles 40 to 47, with a 100 ps reference step at cycle 48 whose response is compared over
cycles 48 to 59. The divider is behavioural and
the line is a reduced behavioural line whose stages end only at the taps that the detector and
tapsamp read (0, 4, 5, 8, 11, 15, 16 and 17), each stage a fixed share of the tap 0 to tap 16
delay from that corner's rise and fall tables, through the measured bias lag. The combiner and
spine, which sit outside the loop, are left off. Its ramps switch on the cube of a soft
threshold, so their timing does not depend on where the time points fall, and the run takes a
20 ps step. The model then runs the same step from the same point, and the two responses are
compared cycle by cycle.

The check run has every block on transistors. A DC start leaves vctrl free to move before the
first reference edge (band0 rises and couples into vctrl through 26 fF of the drawn line's
wiring, and the floating band plates start to swing), so the run holds vctrl through a
conductance at the model's lock point, measures the error of cycle 3, moves the hold to the
transistors' own lock point and releases it. Cycles 5 to 8 then run free in lock and give the
supply power, the duty cycle at every lane tap and the spacing at the farthest lane. The hold
then sets tap 16 100 ps late for cycle 10, and cycles 11 to 16 must show the error shrinking
with vctrl rising and four edges a cycle at lane 3 (counted over cycles 5 to 15). Each release's first error must lie within
25 ps of the error it was held for (row loop_check_start). `make loop-whole` runs the whole
60-cycle transistor loop at any corner instead.

From the loop bench in the CI run (extracted line in the check run; the
settling runs have the fitted behavioural line and divider, fitted to the extracted line's
characterisation).

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Band, 125 MHz lock vctrl | 0, 0.964 V | 0, 1.001 V | 1, 0.969 V |
| Lock error, cycles 40 to 47, settling run | 2.91 ps | 0.56 ps | 6.72 ps |
| Model's lock point against the held transistor line | -29.9 ps | -3.9 ps | -47.1 ps |
| First error after each release, against its command | 2.2 and 2.7 ps | 1.6 and 10.6 ps | 3.9 and 7.4 ps |
| Duty, every lane tap, check run in lock | 49.56 to 50.29% | 49.96 to 51.07% | 48.87 to 49.34% |
| Spacing error, farthest lane, check run in lock | 6.44 ps | 13.1 ps | 8.05 ps |
| Power, check run in lock | 5.43 mW | 5.02 mW | 6.00 mW |
| Agreement with the model, 100 ps step | 0.87% | 0.67% | 1.15% |
| beta ratio, model over settling run | 0.98 | 0.97 | 1.02 |
| Edges a cycle at lane 3, check | 4 | 4 | 4 |
| CPU, characterisation and loop runs | 2.7 and 5.4 min | 2.5 and 5.8 min | 4.1 and 6.6 min |

The model's lock point comes from line tables run at an 80 ps step, which read the delay 4 to
47 ps long at lock against a 10 ps step. No row depends on it now, because the check run steers
to the transistors' own lock point, and it is listed as open. Before the combiner and spine were resized, the check run at
typical gave the same power and duty as the whole transistor loop (4.421 against 4.421 mW,
49.13 to 49.48% against 49.14 to 49.47%) and 0.4 ps more spacing, in a `signoff sim` run of the
loop bench on the extracted line. The larger latches and repeaters raised the power to 5.43 mW. The slow corner's 13 ps of spacing is the combiner and spine's
at slow, since the check run judges it in lock.

The settling run at typical in the CI run on commit 5797c86 starts 100 ps late, settles within about 12
cycles, holds the judged cycles 40 to 47 and answers the 100 ps reference step at cycle 48
(`make plots`; line and divider behavioural, fitted to the extracted line).

![Lock transient](plots/lock.png)

`make loop-whole` runs the whole transistor loop without the split at any corner. At typical a
20 ps maximum step gave the same figures within 0.5 ps and 0.1% but took 30.3 against 26.8 CPU
minutes, so the 10 ps step stays. It was not run at slow or fast for this version.

### Blocks

Supply power at 125 MHz, typical corner, from each block's own bench (plain ngspice decks in
`bench/`, run with `signoff sim`) before the earlier changes to the tap buffers and the divider,
except clkdiv, which is from its bench after its clock buffer was added. None was rerun after the
loads on the unused tap buffer outputs and the combiner's dummy outputs were added, which raised
the whole loop's power from 4.04 to 4.24 mW, or after the line was drawn and widened, which
raised it to 4.42 mW (CI run on commit f710d50, loop bench, extracted line).

| Block | Power | Budget | Bench |
|---|---|---|---|
| refbuf | 22 uW | 0.2 mW | `refbuf.sp` |
| clkdiv | 11.7 uW | 0.05 mW | `clkdiv.sp` |
| tapsamp | 12.8 uW | 0.1 mW | `tapsamp.sp` |
| combiner | 1.44 mW (1.35 slow, 1.57 fast) | 1.5 mW | `combiner_spine.sp`, commit 0633ec3 |
| spine | 2.45 mW (2.26 slow, 2.66 fast) | 3.0 mW | `combiner_spine.sp`, commit 0633ec3 |
| vwin | 59 uW (77 uW at fast) | 0.1 mW | an operating point of vwin alone at vctrl = 1.0 V with the corner's kit sections, outside the benches, on commit 9da55a4 (schematic) |

vwin's output inverters conduct through while vctrl sits within a few millivolts of a
threshold, which raised it to 121 to 182 uW at the fast corner in the lock pattern bench. The
combiner and spine bench, driven by ideal taps at 125 MHz, gives 50.44 to 50.79% duty at lanes 0
and 3 at the typical corner (50.58 to 50.96% at slow, 49.96 to 50.00% at fast), and with six
mismatch samples at typical a 12.4 ps worst spacing, still more than the 9 ps that the budget
gives the combiner and trunks (`signoff sim` on commit 0633ec3, schematic). The spine's
repeaters carry equal effort in both stages, which costs 0.36 mW at typical against the earlier
sizing and holds the lanes' duty at every crossing (Lane duty).

### Area

Only the line and the controller are laid out. The line's figures are those that
`signoff run signoff/vcdl.toml` prints from the drawn cells, and the controller's is the die of
its OpenROAD flow. For the other blocks we give only the capacitors, which dominate the pump.

| Block | Area | From |
|---|---|---|
| vcdl, 18 stages with band capacitors and tap buffers | 3017 um2 | drawn, `signoff run signoff/vcdl.toml` in the CI run |
| vcdl_stage, one stage | 170 um2 | drawn, the same run |
| Controller | 8293 um2 (91.1 x 91.1 um die, 53% utilisation) | routed, flow bench in the same CI run |
| cpump's loop filter and Miller capacitors | 2352 and 144 um2 of MIM | schematic sizes in `spice/cpump.spice` |
| refbuf, clkdiv, vbias, pfd, vwin, tapsamp, combiner, spine | not drawn | |

### Static phase error

From the spe bench in the CI run: the detector path alone (tap 0 from refbuf and stages 0 to 2,
tap 16 from stages 14 to 17 on their own refbuf, both through their own tap buffers), detector
and pump, worst of 110, 125 and 140 MHz. The stages are the drawn stage cell, extracted alone
(extracted). Each frequency sweeps three offsets 20 ps apart, one reference cycle each after a
warm-up cycle, and the zero of the pump's net charge is read from a straight line through them.
The bench takes the band that the search takes, the first whose lock point lies at or above the
guard.

| | Typical | Slow | Fast |
|---|---|---|---|
| Nominal devices | 5.8 ps | 5.6 ps | 6.0 ps |
| Worst of 12 mismatch samples | 12.3 ps | 16.0 ps | 21.2 ps |
| Values over 15 ps | 0 of 36 | 1 of 36 | 4 of 36 |

The row misses its 15 ps at slow and fast after four recorded attempts. The bench's short lines
carry the mismatch of two stages scaled eightfold, so they overstate the line's part of the
error. It is good to about 2 ps under mismatch: the same samples moved by up to 2 ps between two
CI runs (0.1 to 0.5 ps nominal) when only the order in which Magic wrote the stage cell's
capacitors had changed. Any change to a block's device list draws every sample's mismatch anew,
so runs on different netlists are different sets of twelve samples. A try with the whole drawn
line in the detector path cost three times the CPU and was dropped.

### Band search under mismatch

The same spe runs read vwin's three trip points from a DC sweep of each sample's own vwin
(schematic), and the line's delay from the short line of that sample (extracted stage cell) on a
grid from Vhi down to Vlo. From each
band's delay at the guard and at Vhi they find the part of the 110 to 140 MHz range for which the
search would find no band: the first band whose delay at the guard reaches the period must also
reach it at Vhi (row band_search_mismatch, `spe.search_gap_mhz`).

| | Typical | Slow | Fast |
|---|---|---|---|
| Reference range without a band, worst of 12 samples | 0 MHz | 0 MHz | 0 MHz |
| Guard above Vlo, nominal devices | 40 mV | 36 mV | 46 mV |
| Guard above Vlo, 12 mismatch samples | 30 to 54 mV | 24 to 50 mV | 34 to 58 mV |
| Guard position, 12 mismatch samples | 0.955 to 0.975 V, 5.4 mV rms | 0.953 to 0.975 V, 5.7 mV rms | 0.957 to 0.977 V, 5.2 mV rms |
| Band 3 at the guard, fast samples that need band 3 | | | 9.96 to 10.20 ns |

At fast, band 3 reaches 9.09 ns (110 MHz) about 30 mV above the nominal guard (0.964 V), which
is more than five standard deviations of the guard's position in these samples. A DC sweep of
vwin alone over 30 samples at fast, run outside the benches on commit 9da55a4, gave 6.7 mV rms.

### Quadrature spacing under mismatch

From the quad bench in the CI run: the top level with the line extracted, detector, pump,
combiner and spine, the logic replaced by bench sources holding the band, park low and arm high,
at 125 MHz. In one ngspice run per sample, the bench finds the band that the search would take,
holds vctrl at two levels to fit the line's delay, reads the detector's charge at two known
offsets to find the sample's own lock point, releases vctrl there and judges the four phase
spacings at lane 3 over the last two closed cycles. The mismatch row is judged at typical only.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| Largest spacing error | 29.9 ps | 21.4 ps | 25.7 ps | 43.1 ps | 31.2 ps | 22.2 ps |
| CPU | 1.1 min | 1.4 min | 1.2 min | 1.2 min | 1.3 min | 1.6 min |

Two samples miss the 30 ps row and all six the 15 ps stretch row. The spine's second stages,
widened for the duty cycle (commit 0633ec3), moved the samples from 29.3, 21.5, 25.1, 41.5, 32.5
and 22.7 ps (CI run on commit edfe77d).

Every 500 MHz edge comes from a different tap, so each spacing is one stage delay plus the
difference of two combiner paths and two spine trunks, and the wrap from phase 3 to the next
phase 0 also carries the static phase error. A copy of the bench that also saved the taps and
the combiner's outputs split each spacing into these parts (`signoff sim` on commit 3dfc88b,
rms over each sample's 32 spacings):

| Sample | Worst spacing | Stage part | Combiner part | Spine part | rms stage, combiner, spine |
|---|---|---|---|---|---|
| 1 | 34.8 ps, ph0 to ph1 | 18.8 ps | 14.8 ps | 1.1 ps | 8.9, 11.3, 2.6 ps |
| 2 | 27.9 ps, ph0 to ph1 | -16.7 ps | -6.5 ps | -4.7 ps | 11.7, 5.8, 3.6 ps |
| 3 | 24.1 ps, ph2 to ph3 | 21.5 ps | -0.6 ps | 3.2 ps | 8.8, 4.2, 2.5 ps |
| 4 | 44.5 ps, ph2 to ph3 | -33.7 ps | -9.7 ps | -1.1 ps | 14.4, 8.2, 4.9 ps |
| 5 | 32.6 ps, ph0 to ph1 | 27.4 ps | 12.1 ps | -6.9 ps | 11.3, 10.6, 5.7 ps |
| 6 | 23.7 ps, ph1 to ph2 | 20.6 ps | -3.1 ps | 6.1 ps | 11.8, 9.4, 4.4 ps |

The stage part comes first. Six samples of the extracted line alone, held at lock in band 0,
spread the stage delay by 11.9 ps rms, and giving the first inverter's starve NMOS (2.25/0.3) alone
four times its area cut that to 4.6 ps. The combiner's part came from its minimum latch and
deskew devices, because its set and reset pulses fall slowly. Three attempts are recorded, each
with `signoff sim` of the quad bench on the extracted line:

| Attempt | Samples 1 to 6 | Worst |
|---|---|---|
| CI run on commit 3dfc88b | 34.8, 27.9, 24.1, 44.5, 32.6, 23.7 ps | 44.5 ps |
| Merged fingers of the extraction with `mult` (a fix of the simulation, not an attempt) | 33.8, 27.3, 24.0, 43.3, 33.1, 24.4 ps | 43.3 ps |
| Combiner latch and deskew devices at twice their width | 29.9, 25.2, 23.7, 41.9, 29.2, 23.9 ps | 41.9 ps |
| Spine root and mid repeater inputs at twice their width as well (kept) | 29.2, 23.4, 22.7, 41.5, 32.6, 23.3 ps | 41.5 ps |
| Trial: starve NMOS at 1.7/0.6 in two fingers, edited into extraction and schematic | 20.5, 18.8, 12.4, 31.1, 19.0, 16.4 ps | 31.1 ps |

The kept change costs power: the combiner takes 1.44 mW against its 1.5 mW budget (Blocks).
The next change is
the drawn stage's starve NMOS. Its NMOS row is full, so the stage pitch grows from 13.8 to about
14.8 um, and vbias's replica should follow it.

### Lock pattern

From the lockpat bench in the CI run (extracted line): the real line at its 125 MHz lock point in
the band the search takes, tapsamp reading taps 4, 5, 11, 15 and 17.

| | Typical | Slow | Fast |
|---|---|---|---|
| Pattern at 40% and 60% duty | read | read | read |
| Least margin, 40% and 60% duty | 445 and 446 ps | 439 and 441 ps | 399 and 454 ps |

### Lane duty

The lane duty bench (`bench/lanes.sp`, with its post step `bench/lanes.py`) holds the real line
at its 140 MHz lock point in the band that the search takes, 50% reference duty, and drives the
combiner and the whole spine, every lane tap loaded with its sampler's input and wire estimate.
Every output cycle of the sixteen lane taps from tap 0's fourth to its eighth edge is judged at
VDD/2, 240 in all. Row lane_duty_crossings holds it to 47 to 53% at the twelve crossings of
-40 and 125 C with 1.71 and 1.89 V, each process with its own RC corner (nominal, high, low).
The figures are from the CI run (extracted line, other blocks schematic). The lock point's
search and judged runs take a 20 ps maximum step; with 10 ps (`signoff sim` on commit 0633ec3)
every figure lay within 0.14% of these.

| Crossing | Typical | Slow | Fast |
|---|---|---|---|
| -40 C, 1.71 V | 48.71 to 49.66% | 48.59 to 49.83% | 48.34 to 48.86% |
| -40 C, 1.89 V | 49.28 to 49.92% | 49.05 to 50.31% | 48.83 to 49.12% |
| 125 C, 1.71 V | 50.11 to 50.57% | 49.92 to 51.18% | 49.77 to 50.29% |
| 125 C, 1.89 V | 50.10 to 50.67% | 50.09 to 51.12% | 49.81 to 50.36% |
| Combiner's outputs, all four crossings | 48.69 to 50.11% | 48.42 to 50.50% | 48.84 to 49.91% |

The duty falls at cold and low supply in the combiner as in the spine. Both stages of each
spine repeater carry the same load per micron of their own width, so a change of p against n
strength moves both edges alike: at each crossing the least and most duty at the lanes lie
between 0.5% below and 0.8% above the combiner's own. The lane duty bench's twelve runs took
28.9 minutes together in the CI run (Run time).

### Bias lag and the half-reference spur

From the lag and spur benches (`make lag`, `make spur`), run with `signoff sim` on the
schematic before the window and filter change of commit 52b75c5. These benches carry no row
and are not part of the sign-off run, because they take 5 to 11 CPU minutes a corner.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Share of a 4 mV vctrl step on the first edge | 86.4% | 84.2% | 96.0% |
| Delay with the detector armed minus idle | 0.004 ps | 0.006 ps | 0.002 ps |
| Even-odd difference of tap 0's edge time | 0.3 fs | 0.6 fs | 0.02 fs |
| Even-odd difference of tap 16's edge time | 5.1 fs | 10.4 fs | 0.22 fs |

Before clkdiv got its own clock buffer the even-odd difference was 322 to 377 fs on tap 0
(typical). The first-edge share misses the 90% aimed for at typical and slow, so the model
carries the bias lag as a measured time constant (bias_tau).

### Random jitter

Random jitter at the farthest lane tap is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The jitter bench (`bench/jitter.py`) runs at
the slow corner and 125 MHz, where the line locks in band 0 at 0.998 V. In one transient it kicks
the nodes of a nine-stage chain of the extracted stage cell, the reference buffer, the combiner
and the spine with 20 to 33 small charges each, and reads each edge's shift, which gives the
impulse sensitivity of every node. `.noise` at eight instants across each node's transition gives
the noise current into the node. Each stage's white and flicker parts are summed over its
transition, and the stages add in squares from the reference edge to the latest edge at lane 3,
because the line starts afresh at every reference edge. The noise of vbp is common to every stage
and adds coherently along the line, and the pump's noise reaches the taps through the line's
gain on vctrl (23.1 ns/V here).

| Source | Estimate | Plan's budget |
|---|---|---|
| Line, stages 1 to 15 | 2.40 ps | 6 ps |
| Bias (vbp) | 1.30 ps | 3 ps with vctrl |
| Pump on vctrl | 0.38 ps | |
| Reference buffer and stage 0 | 0.63 ps | 2 ps |
| Combiner | 0.54 ps | 2 ps |
| Spine | 0.23 ps | 3 ps |
| Total, in squares | 2.88 ps | 7.9 ps |

The figures are from the jitter bench in the CI run (slow corner, extracted line, the other
blocks schematic), 2.0 CPU minutes. The plot is from `make jitter-plot` on commit
b1f4ddf, before the combiner and spine were resized, which gave 0.46 and 0.19 ps for them and
2.81 ps in all. The first
inverter's falling mid node dominates each stage, most of it flicker of the starve device, so a
longer starve device would be the first change if margin were needed. The estimate leaves
several things out. It gives the loop no credit below its bandwidth, where the loop pulls
tap 16 back and removes most of the bias term, so it reads high at low offsets. The pump's pulse
is taken as 0.3 of a stage delay from the detector's design, not measured. The kicked chain runs
at 250 MHz, so a stage rests 2 ns between edges instead of 4 ns. The combiner's qb, x and bb
nodes are taken equal to their kicked partners, and the fast edges of the reference buffer,
combiner and spine carry about 0.3 ps of numerical noise in their sensitivities, which overstates
their share. A run at 110 MHz outside CI, on an earlier pump model, gave 2.72 ps against 2.83 ps
at 125 MHz on the same code.

![Phase noise by source](plots/jitter.png)

The plan's jitter budget (`make budget`, `budget/jitter_budget.py` on `budget/fairtap.toml`) sums
the plan's figures for each source the same way, without accumulation, to 7.87 ps. It also gives
the comparison factor h = alpha·m/sqrt(N) of Li and Qiu's "The Jitter Performance Comparison
Between DLL and PLL-Based RF CMOS Oscillators" (Section 2, Eq. 6): with alpha = 25 and m = 5 as in
their worked case and N = 4 for our multiplication, a ring PLL of the same stages would show
h = 62.5 times this line's jitter. The estimate of 2.9 ps lies well inside the budget's 7.9 ps,
mostly because the spine and combiner came out at a tenth to a quarter of their share and the
line at 40%.

### Controller layout

The controller goes through the kit's stock OpenROAD flow on sky130hd (`flow/run.sh`, bench
`flow`, `make flow`), synthesised from the SystemVerilog by Yosys with read_slang, and stops
before the flow's `make lvs`, which fails as installed. clk_half is constrained at 14.28 ns
(140 MHz divided by two) with a 5% derate on early and late delays. The register port gets 40%
of the period on each side, and the comparator and tap sample inputs and the band, park, arm,
lock and cal_fail levels, which cross to or from the analog blocks, get a 2 ns bound.

| Figure | Value |
|---|---|
| Worst setup slack, slow and fast | 0.339 ns (slow, the 2 ns bound on park) |
| Worst hold slack, slow and fast | 0.127 ns (fast) |
| Derate | 5% |
| Detailed routing violations | 0 |
| Die | 91.1 x 91.1 um (8293 um2), 53% utilisation |
| Cells | 475, 62 of them registers |
| Logic power | 0.43 mW (slow) and 0.62 mW (fast) at 70 MHz, default activity |

The figures are from the flow's own reports in the CI run, 2.7 CPU minutes. The kit has no hd Liberty at 125 C, so the flow's slow corner is ss at 100 C and
1.60 V and its fast corner ff at -40 C and 1.95 V, both supplies outside the specification's
range. The power is at the 70 MHz constraint clock with the tool's default switching activity;
about 80% of it is clock tree and registers.

![Routed controller](plots/fairtap_ctrl_layout.png)

### Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's
ranges, with `signoff sim ... --at` for the first two and, for the last two, the same decks
with the kit's transistor sections swapped (`make crossings`, which runs
`scripts/crossings.sh`, which also runs a bench's post step). The line and reset benches, which
hold vwin, ran on the drawn line's extraction and the cells of commit 842e3c6, and tapsamp on
those of commit 370c8d2. The combiner and spine, lane duty and lock pattern benches ran on commit
0633ec3 (the first on the schematic, the last two on the extracted line, the lane duty bench
at a 10 ps step), the lane duty bench's figure being the least and
most duty over its 240 lane cycles. refbuf and clkdiv, which do not use the line, were not rerun;
their figures are from commit 2f9e536 (schematic).

| Crossing | refbuf, clkdiv (2f9e536) | combiner and spine, ideal taps: lanes 0 and 3, combiner and spine power | lane duty (extracted line) | tapsamp | reset | line (extracted) | lockpat (extracted line) |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.71 V, RC high | work, within their power budgets | duty 50.50 to 50.81%, 1.21 and 2.17 mW | 48.59 to 49.78% | pattern read | all 5 rows met, park 0.45 ns | all 5 rows met, fastest 5.77 ns, least guard overlap 44.4%, band 3 at the guard 18.5 ns | met, margin 380 ps |
| ff, 125 C, 1.71 V, RC low | work | duty 50.44 to 50.77%, 1.41 and 2.32 mW | 49.81 to 50.28% | pattern read | all 5 rows met, park 0.35 ns | all 5 rows met, fastest 4.73 ns, least guard overlap 48.3%, band 3 at the guard 10.8 ns | met, margin 450 ps |
| ff, -40 C, 1.89 V, RC high | work | duty 49.96 to 50.00%, 1.57 and 2.67 mW | 48.94 to 49.05% | pattern read | all 5 rows met, park 0.33 ns | all 5 rows met, fastest 3.84 ns, least guard overlap 46.3%, band 3 at the guard 15.3 ns | met, margin 326 ps |
| ss, 125 C, 1.71 V, RC low | work | duty 50.58 to 50.96%, 1.35 and 2.26 mW | 49.95 to 51.18% | pattern read | all 5 rows met, park 0.41 ns | all 5 rows met, fastest 5.83 ns, least guard overlap 40.1%, band 3 at the guard 11.5 ns | met, margin 445 ps |

The lock pattern bench has its least margin at fast transistors, -40 C and RC high, at tap 11
(326 ps at 40% reference duty). The divider starts with a short first period when the supply
ramps with the reference running, so the controller must be held in reset until the supply is up.

### Run time

CPU minutes of each bench in the CI run, with nothing else on the machine, as the command benches
print them; the decks' figures are explained below the table.

| Bench | Runs per sign-off | CPU (decks: run time) |
|---|---|---|
| spe | 39 (12 mismatch samples and one nominal run at each corner) | 23.1 min |
| loop | 3 | 8.1 (typical), 8.3 (slow), 10.7 (fast); characterisation 2.7, 2.5 and 4.1 of them |
| model | 3 | 3.7 (typical), 4.0 (slow), 5.5 (fast), most of it the characterisation |
| quad | 6 (mismatch samples at typical) | 7.7 min |
| flow | 1 | 2.7 min |
| jitter | 1 (slow) | 2.0 min |
| planted faults | 3 | about 3.3 min, 3.1 of them the model bench at slow |
| lanes (deck) | 12 (four crossings at each corner) | 28.9 min |
| lockpat (deck) | 3 | 12.2 min |
| line (deck, design's configuration) | 3 | 3.9 min |
| reset (deck) | 3 | 1.5 min |
| tapsamp (deck) | 3 | 0.5 min |
| line in the drawn line's configuration, logic, the tests, the layout and the controller builds | | the rest |

The decks print no CPU time of their own, so their figures are the sums of their runs' times
from the start of each deck to the end of its log. Runs that share the cores wait for each
other, so these sums may overstate the decks' CPU.

The whole of `.ci/run` took 19.8 minutes on eight cores and 130 CPU minutes (measured with
`/usr/bin/time`), within the 45 minutes and the 200 CPU minutes that CI must fit. On a two-core
machine it would take about 65 minutes, an estimate from the CPU divided by two. The CI run on
commit edfe77d, without the lane duty bench, took 86 CPU minutes, and the same benches had taken
235 in the CI run on commit 61597f6 (spe 59.9, quad 18.6), so that machine ran them about 2.7
times slower than this one, and on it the run would be well over the budget. The item stays
open until a run on a machine of that speed fits too. A second CI run, on commit baa0c1e after a
change of the measurement code alone, gave every figure the same and took 24.1 minutes and 155
CPU minutes (lane duty deck 35.3, loop 34.2, spe 21.1 minutes), so the same work took 19% more
on the same machine. Simulations run at once slow each other down (eight copies of one spe deck took
9% more CPU each than six, sixteen 33%), so the command benches share a cap of seven ngspice runs
on eight cores.

## Release

`signoff run --release` was tried on both configurations. On the drawn line's own
(`signoff/vcdl.toml`, commit 3dfc88b) it ended SIGNOFF PASS: zero DRC errors, an LVS match for
the line and its stage cell, its row met on the extraction at every corner and its layout fault
caught. On the design's (`signoff/fairtap.toml`, a clean clone of commit 65f78ba) it ended
SIGNOFF FAIL, because a release allows no open item: 44 of the 48 rows passed, the flow's four and
the jitter estimate among them, and the three planted faults were caught. The four rows that
failed are those on the open list: static_phase_error (17.8 ps at fast), quadrature_spacing
(44.5 ps), loop_bandwidth (13.5 MHz at fast) and logic_listed_misses (one case). The try took
59.5 minutes and 275 CPU minutes on six of the eight cores, with other runs sharing the machine.

## Limitations

The loop bandwidth misses its 1.5 to 8 MHz at slow (1.33 MHz) and fast (13.0 MHz), because beta
spreads too far across the control window. The static phase error under mismatch misses its
limit at slow and fast after four recorded attempts (21.2 ps worst, at fast). The quadrature
spacing under mismatch reads 43.1 ps against 30 ps after three attempts, and the drawn stage's
starve device is the next change. The sign-off run fits its CI budget on the machine that ran it
(130 CPU minutes), but an earlier machine ran the same benches 2.7 times slower, which would put
it well over the 200. The model's lock
point lies 4 to 47 ps off the transistor line, and a band switch
kicks vctrl by about 10 mV through the drawn line's wiring, which neither the model nor the band
search carries. The line's delay follows vctrl with a lag of about 0.7 ns, which the model
carries. The logic bench's case three_periods_manual fails on the drawn line's parameters and
stands as a listed miss. The random jitter is an estimate that gives the loop no credit below its
bandwidth and takes the pump's pulse from the detector's design. The controller's flow times it
at the kit's nearest Liberty corners, which are not the specification's. The block power figures
other than the combiner's and spine's, and the lag and spur benches, were not rerun on the drawn
line, and refbuf and clkdiv were not rerun at the crossings. Each open
item is listed with its best figure in `signoff/pending`.
