# fairtap datasheet

fairtap turns a 110 to 140 MHz reference into four clock phases at four times its
frequency, 90 degrees apart, and delivers them to four lanes on a 200 um pitch. Sixteen
current-starved stages form a delay line that the loop holds at exactly one reference
period, so each tap lags the previous one by T/16 (500 ps at 125 MHz). Tap p rises at
p·T/16, and four pulse-set, pulse-reset latches turn the taps into the phases: taps p,
p+4, p+8 and p+12 set phase p, and taps p+2, p+6, p+10 and p+14 reset it. Because the
line never closes on itself, a stage's timing error leaves with the next reference edge
instead of accumulating as in a ring oscillator.

Every figure below names the run that made it. All come from schematic simulation in
ngspice of the blocks in `spice/`, with junction areas and estimated wire loads; none
comes from an extracted layout or from the model, which are not built yet.

## Operation

The line's delay falls as vctrl rises. vwin makes its own window, Vlo = Vthn + 0.32 V and
Vhi = Vthn + 0.55 V (about 0.92 and 1.15 V at the typical corner), from a diode-connected
device of the starve device's type, so the window follows
the NMOS threshold over process and temperature. Two band bits switch one and two units of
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
vlow would, so a locked loop keeps room for supply and temperature drift before vlow drops it.

The search ends with cal_fail, park asserted and arm low, in three cases:

| Case | Detected by |
|---|---|
| Reference slower than band 3 covers | band 3 rejected |
| Reference faster than band 0 reaches at Vhi | vhigh on all 64 samples from the 33rd to the 96th cycle of a band 0 trial |
| No lock | 128 clk_half cycles in one trial |

Once locked, unlock_count + 1 consecutive bad samples (4 by default), or one vlow or vhigh
sample, drop lock and set lol_sticky. With auto_relock set the search restarts from band 0.
Without it the loop stays armed in its band (the hold state) and lock returns by the same
rule. A reference that stops leaves the detector pulling vctrl down and stops clk_half. When
the reference returns the controller sees vlow and drops lock. While the reference is absent
the lock output holds its last value, so the SoC must check it with its own clock.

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
| vguard | out | vctrl below the band search's guard, 36 to 45 mV above Vlo |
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
68726bf. Every transistor figure is from the schematic with junction areas and estimated
wire loads; none comes from an extracted layout, because the line is not drawn yet. Figures
marked model come from the real-number model on the parameters that the same run measured.

### Line tuning

Tap 0 to tap 16 delay of a rising edge (ns) at the typical corner, with every tap loaded by
the real combiner, detector and sampler, as the model bench measured and fitted it in the CI
run. The window is 0.923 to 1.145 V here, and the band search's guard 0.963 V.

| vctrl (V) | band 0 | band 1 | band 2 | band 3 |
|---|---|---|---|---|
| 0.925 | 9.51 | 13.13 | 16.69 | 20.17 |
| 0.950 | 8.41 | 11.58 | 14.67 | 17.70 |
| 1.000 | 6.85 | 9.34 | 11.79 | 14.17 |
| 1.050 | 5.83 | 7.86 | 9.89 | 11.83 |
| 1.100 | 5.14 | 6.86 | 8.58 | 10.22 |
| 1.150 | 4.67 | 6.16 | 7.65 | 9.07 |

The plot below is older. It shows the line before the tap buffers were enlarged and the window
raised (`make tuning` on commit 4573b80), and is kept for the shape of the curves.

![Line tuning](plots/tuning.png)

### Line rows

From the line bench in the CI run (schematic). The guard figures take the
faster band of each pair at the band search's guard instead of Vlo.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Fastest delay, band 0 at Vhi | 4.71 ns | 6.20 ns | 3.52 ns |
| Slowest delay, band 3 at Vlo | 20.9 ns | 24.2 ns | 17.3 ns |
| Band overlap, least pair | 69.9% | 47.5% | 81.7% |
| Guard overlap, least pair | 35.1% | 15.5% | 43.4% |
| Slowest delay the search accepts, band 3 at the guard | 17.0 ns | 20.7 ns | 13.2 ns |
| Stage delay spread | 2.49 ps | 2.78 ps | 2.30 ps |

### Model

The model bench measures every block at its corner, writes the parameter file and runs the
model. The line runs take an 80 ps maximum step, and three of the four bands run with the
combiner kept only up to its latches' first inverters, each loaded with the 6 fF of the deskew
pair it stands for, which loads the taps as the whole combiner does (delays within 0.1 ps of it
at a 40 ps step, slow, band 2). The bias lag's two small vctrl steps run on their own in band 0,
after one level near them. Its figures in the CI run:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Loop bandwidth, smallest and largest (model) | 2.39 to 3.54 MHz | 1.66 to 6.44 MHz | 2.36 to 5.41 MHz |
| beta over bands and window ends (model) | 0.127 to 0.147 | 0.091 to 0.251 | 0.126 to 0.216 |
| Cold start, worst of 110, 125 and 140 MHz (model) | 2.01 us | 2.46 us | 2.32 us |
| Capacitance on vctrl | 5.22 pF | 5.77 pF | 4.69 pF |
| Bias lag time constant | 0.70 ns | 0.75 ns | 0.60 ns |
| Detector reset pulse | 208 ps | 266 ps | 164 ps |
| Detector and pump offset, nominal | +9.8 ps | -3.3 ps | -5.5 ps |
| Characterisation CPU | 8.0 min | 7.5 min | 11.3 min |

The line reaches from band 3 at the search's guard to band 0 at Vhi, which in the model's
tables is 60.1 to 212 MHz at typical, 49.4 to 161 MHz at slow and 77.7 to 285 MHz at fast.
The model locked from a cold start at 110, 125 and 140 MHz at every corner. It was not run at
the ends of that range, so the range over which it calibrates and locks is stated from the
line's reach alone. Two of the model's false-lock starts near two and three periods cannot be
set up at typical and at fast, because band 3 does not reach that far at its lowest control.
The model counts them apart (`assert_unreachable`, 2 at typical and fast, 0 at slow) and reads
0 failed assertions at every corner.

### Closed loop

The loop bench characterises the blocks at its corner as the model bench does, but runs the line
only in band 0, in the combiner's band 1 and in any further band up to the one that locks at
125 MHz, and leaves the other bands out of its parameter file. It takes the lock point, Kd and
band from those tables. At typical it runs the whole loop on transistors for 72 reference cycles,
in manual mode from a preset 100 ps error, judged over cycles 40 to 47, with a 100 ps reference
step at cycle 48. That run needs only the line's lock point, so it starts as soon as the line and
stop runs are done, beside the pump and detector runs, and every other bench's runs yield to it
(niceness 10).

At slow and fast the bench runs the specification's split. The settling run is the same 72
cycles with the divider behavioural and the line replaced by a reduced behavioural line whose
stages end only at the taps that the detector and tapsamp read (0, 4, 5, 8, 11, 15, 16 and 17),
each stage a fixed share of the tap 0 to tap 16 delay from that corner's rise and fall tables,
through the measured bias lag. The combiner and spine, which sit outside the loop, are left off.
Its ramps switch on the cube of a soft threshold, so their timing does not depend on where the
time points fall, and the run takes a 20 ps step. At the lock point the reduced line matched its
tables within 0.6 ps (rise) and 0.8 ps (fall), against a 5 ps bound. Beside it runs the check,
twelve cycles with every block on transistors, started with tap 16 100 ps late against the lock
point that the model expects (the detector's offset included). The check judges that vctrl rose
and the error shrank over cycles 2 to 11, that four edges a cycle reached the farthest lane
throughout, and the duty cycle and spacing at the lanes over its last four cycles, once the
combiner and spine have settled from the DC start. The model then runs the settling run's step
from the same point, and the two responses are compared cycle by cycle.

From the loop bench in the CI run (schematic; the settling runs at slow and fast have the fitted
behavioural line and divider).

| Figure | Typical, whole loop | Slow, split | Fast, split |
|---|---|---|---|
| Band, lock vctrl | 1, 1.044 V | 0, 1.002 V | 1, 0.984 V |
| Lock error, cycles 40 to 47 | 1.64 ps | 0.19 ps | 7.12 ps |
| Duty, every lane tap | 49.24 to 49.41% | 48.79 to 50.68% | 48.99 to 49.32% |
| Spacing error, farthest lane | 2.27 ps | 23.4 ps | 4.33 ps |
| Power | 4.24 mW | | |
| Agreement with the model, 100 ps step | 1.93% | 0.74% | 2.16% |
| beta on the step, transistors and model | 0.174 and 0.182 (ratio 1.05) | 0.158 and 0.158 (ratio 1.00) | 0.276 and 0.301 (ratio 1.09) |
| Edges a cycle at lane 3, check | 4 | 4 | 4 |
| Tap 16's error over the check | 72.6 to 10.4 ps | 64.2 to 17.1 ps | 40.6 to -5.4 ps |
| CPU, characterisation and loop runs | 5.1 and 23.5 min | 5.3 and 8.3 min | 7.9 and 9.9 min |

The model's lock point and the transistor loop's differ by 40 to 60 ps at slow and fast, so the
check starts 100 ps late against the model's lock point. At slow what is left of that start at
the judged cycles (17.1 ps at the last, beta 0.16) is most of the 23.4 ps of spacing error. At typical
the preset's first error read 67.3 ps instead of 100 ps, which puts the transistor loop's lock
point about 33 ps from the model's there.

`make loop-whole CORNER=slow` and `CORNER=fast` run the whole transistor loop without the split.
They were not run for this version.

### Blocks

Supply power at 125 MHz, typical corner, from each block's own bench (plain ngspice decks in
`bench/`, run with `signoff sim`) before the earlier changes to the tap buffers and the divider,
except clkdiv, which is from its bench after its clock buffer was added. None was rerun after the
loads on the unused tap buffer outputs and the combiner's dummy outputs were added, which raised
the whole loop's power from 4.04 to 4.24 mW.

| Block | Power | Budget | Bench |
|---|---|---|---|
| refbuf | 22 uW | 0.2 mW | `refbuf.sp` |
| clkdiv | 11.7 uW | 0.05 mW | `clkdiv.sp` |
| tapsamp | 12.8 uW | 0.1 mW | `tapsamp.sp` |
| combiner | 0.75 mW | 1.5 mW | `combiner_spine.sp` |
| spine | 2.01 mW | 3.0 mW | `combiner_spine.sp` |
| vwin | 57 uW (75 uW at fast) | 0.1 mW | a DC sweep of vwin alone with the corner's kit sections, run by hand on the present vwin, vctrl at 1.0 V (schematic) |

vwin's output inverters conduct through while vctrl sits within a few millivolts of a
threshold, which raised it to 121 to 182 uW at the fast corner in the lock pattern bench. The
combiner and spine bench, driven by ideal taps, gives 50.06 to 50.07% duty at lanes 0 and 3
and phase spacings within 0.02 ps at the typical corner. With six mismatch samples its spacing
error reaches 18.3 ps, more than the 9 ps that the budget gives the combiner and trunks.

### Static phase error

From the spe bench in the CI run: the detector path alone (tap 0 from refbuf and stages 0 to 2,
tap 16 from stages 14 to 17 on their own refbuf, both through their own tap buffers), detector
and pump, worst of 110, 125 and 140 MHz (schematic). Each frequency sweeps three offsets 20 ps
apart, one reference cycle each after a warm-up cycle, and the zero of the pump's net charge is
read from a straight line through them.

| | Typical | Slow | Fast |
|---|---|---|---|
| Nominal devices | +8.7 ps | +7.1 ps | -4.5 ps |
| Worst of 12 mismatch samples | 14.7 ps | 16.4 ps | 17.1 ps |
| Samples over 15 ps, of 36 values | 0 | 4 | 1 |

The detector's faster clear, its wider drive, the pump's wider switches and the larger replica
pair took the random part from about 16 to 5 or 6 ps rms, but the nominal zeros sit about 13 ps
apart over the corners, and the mismatch row still misses its 15 ps at slow and fast after four
recorded attempts (listed in `signoff/pending`). Over the 117 sweeps of five offsets in the
previous CI run (commit 614d51f), a line through three of them moved the zero by 1.0 ps at most,
and the figures above moved by up to 1.5 ps against that run's.

### Lock pattern

From the lockpat bench in the CI run (schematic): the real line at its 125 MHz lock point in the
band the search takes, tapsamp reading taps 4, 5, 11, 15 and 17.

| | Typical | Slow | Fast |
|---|---|---|---|
| Pattern at 40% and 60% duty | read | read | read |
| Least margin, 40% and 60% duty | 414 and 440 ps | 438 and 436 ps | 366 and 456 ps |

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

### Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's
ranges, with `signoff sim ... --at` for the first two and, for the last two, the same decks
with the kit's transistor sections swapped (`make crossings`, which runs
`scripts/crossings.sh`). lockpat and reset ran on the cells and decks of commit 68726bf. The
line ran on commit 52b75c5 (the 50 mV guard) and the other blocks on commit 2f9e536, and they were
not rerun after the detector and pump change of commit 3cb861b. All figures are schematic.

| Crossing | refbuf, clkdiv, tapsamp, combiner and spine | reset | line | lockpat |
|---|---|---|---|---|
| ss, -40 C, 1.71 V, RC high | work, every block within its power budget, pattern read | all 5 rows met, park 0.45 ns | all 5 rows met, fastest 5.80 ns | met, margin 434 ps |
| ff, 125 C, 1.71 V, RC low | work | all 5 rows met, park 0.35 ns | all 5 rows met, fastest 4.68 ns | met, margin 451 ps |
| ff, -40 C, 1.89 V, RC high | work | all 5 rows met, park 0.33 ns | all 5 rows met, fastest 3.74 ns | **no figures** |
| ss, 125 C, 1.71 V, RC low | work | all 5 rows met, park 0.41 ns | all 5 rows met, guard overlap 14.2% | met, margin 447 ps |

The lock pattern bench gives no figures at fast transistors with resistors and capacitors high:
the lock point that its search finds on the third edge after the DC start does not hold in the
judged cycles (tap 16 reads about 320 ps early), most likely because band 0's floating capacitor
plates are still settling at -40 C. This crossing is listed in `signoff/pending`. The divider
also starts with a short first period when the supply ramps with the reference running, so the
controller must be held in reset until the supply is up.

### Run time

CPU minutes of each run of a bench in the CI run, as spe, model and loop print them. line,
lockpat, reset and tapsamp print no time of their own; they are what is left of the whole.

| Bench | Runs per sign-off | CPU per run |
|---|---|---|
| spe | 39 (12 mismatch samples and one nominal run at each corner) | 1.0 to 1.7 min, 51.4 min in all |
| model | 3 | 8.4 (typical), 8.0 (slow), 11.6 (fast), most of it the characterisation |
| loop | 3 | 28.7 (typical: characterisation 5.1, whole loop 23.5), 13.6 (slow, split: 5.3 and 8.3), 17.8 (fast, split: 7.9 and 9.9) |
| line, lockpat, reset, tapsamp, logic, the planted faults and the build | | 56 min together |

The whole of `.ci/run` took 35.4 minutes on eight cores and 196 CPU minutes (measured with
`/usr/bin/time`), inside the 45 minutes and 200 CPU minutes that CI must fit, against 53.1 and
295 on commit 614d51f. The typical whole loop is the longest single run and sets the wall time:
it started 9.0 minutes into the sign-off run, once its characterisation had the line's tables,
and ran on a whole core for 24 minutes, since every other bench's runs yield to it. The planted
faults took 2.5 minutes after it. The CPU time has 2% to spare, and it rises with the load: the
same commit with the other runs at niceness 5 and six characterisation runs at once
(commit 299625e, the same figures) took 43.4 minutes and 231 CPU minutes, and a repeat on
commit 0df15d9, which changes only documents, took 34.9 minutes and 188 CPU minutes with the same
figures.

## Limitations

The static phase error under mismatch misses its limit at slow and fast after four recorded
attempts (17.1 ps worst, at fast). The whole sign-off run fits the CI budget with 2% of its CPU
time to spare. The line's delay follows vctrl with a lag of about 0.7 ns, which the model
carries. The loop bandwidth holds with 10.9% to spare at its low end (slow), not the 25% aimed
for. The lock pattern bench gives no figures at one crossing (fast transistors with resistors and
capacitors high), and the line and the other blocks were not rerun at the crossings after the
detector change. The layout, the quad bench, the jitter estimate and budget and the controller's
flow are not built. Each open item is listed with its best figure in `signoff/pending`.
