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
| vguard | out | vctrl below the band search's guard, Vlo plus about 50 mV |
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
below add the detail behind them. All are schematic figures.

### Line tuning

Tap 0 to tap 16 delay (ns) at the typical corner, with every tap loaded by the real
combiner, detector and sampler, from `make tuning` (bench `bench/tuning.py`). vwin puts the
window at 0.855 to 1.154 V here.

| vctrl (V) | band 0 | band 1 | band 2 | band 3 |
|---|---|---|---|---|
| 0.85 | 14.79 | 20.70 | 26.48 | 32.18 |
| 0.90 | 10.75 | 14.69 | 18.60 | 22.46 |
| 0.95 | 8.21 | 11.11 | 14.03 | 16.92 |
| 1.00 | 6.66 | 8.93 | 11.22 | 13.50 |
| 1.05 | 5.63 | 7.50 | 9.38 | 11.24 |
| 1.10 | 4.93 | 6.52 | 8.12 | 9.69 |
| 1.15 | 4.45 | 5.85 | 7.23 | 8.59 |
| 1.20 | 4.11 | 5.37 | 6.61 | 7.81 |
| 1.25 | 3.88 | 5.04 | 6.16 | 7.25 |

![Line tuning](plots/tuning.png)

### Closed loop

From the loop bench in the CI run on commit 4573b80 (`signoff run`, every analog block as
transistors).
Kd is the line's delay gain at the lock point and beta the per-cycle loop gain fitted to the
decay of the preset error.

| Corner | Band | Window (V) | Lock vctrl (V) | Kd (ns/V) | beta | Power (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|
| typical | 1 | 0.855 to 1.154 | 1.027 | 26.5 | 0.157 | 3.55 | 24.4 |
| slow | 0 | 0.855 to 1.125 | 0.989 | 25.4 | 0.120 | 3.18 | 30.0 |
| fast | 2 | 0.853 to 1.181 | 1.019 | 35.9 | 0.198 | 3.95 | 32.8 |

### Blocks

Supply power at 125 MHz, typical corner, from each block's own bench (plain ngspice decks in
`bench/`, run with `signoff sim` or with the kit's models included by hand).

| Block | Power | Budget | Bench |
|---|---|---|---|
| refbuf | 22 uW | 0.2 mW | `refbuf.sp` |
| clkdiv | 7.9 uW | 0.05 mW | `clkdiv.sp` |
| tapsamp | 12.8 uW | 0.1 mW | `tapsamp.sp` |
| combiner | 0.75 mW | 1.5 mW | `combiner_spine.sp` |
| spine | 2.01 mW | 3.0 mW | `combiner_spine.sp` |
| whole loop | 3.55 mW | 12 mW | loop bench |

The combiner and spine bench, driven by ideal taps, gives 50.06 to 50.07% duty at lanes 0 and
3 and phase spacings within 0.02 ps at the typical corner. With six mismatch samples
(tt_mm) its spacing error reaches 18.3 ps, which is more than the 9 ps that the budget gives
the combiner and trunks.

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
with the kit's transistor and resistor-capacitor sections swapped by hand. The line ran on
commit 52b75c5 (the 50 mV guard); the other benches ran on commit 2f9e536, before the window
change, and lockpat and reset have not been rerun since. All figures are schematic.

| Crossing | refbuf, clkdiv, tapsamp, combiner and spine | reset | line | lockpat |
|---|---|---|---|---|
| ss, -40 C, 1.71 V, RC high | work, every block within its power budget, pattern read | all 5 rows met | all 5 rows met, fastest 5.80 ns | met, margin 435 ps |
| ff, 125 C, 1.71 V, RC low | work | all 5 rows met | all 5 rows met, fastest 4.68 ns | met, margin 381 ps |
| ff, -40 C, 1.89 V, RC high | work | all 5 rows met | all 5 rows met, fastest 3.74 ns | **no figures** |
| ss, 125 C, 1.71 V, RC low | work | all 5 rows met | all 5 rows met, guard overlap 14.2% | met, margin 436 ps |

The lock pattern bench gave no figures at fast transistors with resistors and capacitors high:
the lock point that its search found at cycle 3 did not hold in the judged cycles (tap 16 read
323 ps early at 40% duty), most likely because the line and its bias are still settling there.
This crossing is listed in `signoff/pending`. The divider also starts with a short first period
when the supply ramps with the reference running, so the controller must be held in reset until
the supply is up.

### Run time

CPU time of each bench as the benches print it. Loop and spe are from the CI run on commit
4573b80 (61 minutes wall and 294 CPU minutes on eight cores); line and logic print no time of
their own and are from the CI run on commit c218119, which timed each run.

| Bench | Runs per sign-off | CPU per run |
|---|---|---|
| loop | 3 (one per corner) | 24.4 to 32.8 min (37.3 to 48.1 in the CI run on e1f1015) |
| spe | 39 (12 mismatch samples and one nominal run per corner) | 4.0 to 7.3 min (7.0 to 10.9 in the CI run on e1f1015); the 27 runs that reached a value, the other 12 stop early |
| line | 3 | 2.2 min |
| logic (reset test) | 1 | under 0.1 min |

The CI run on commit e1f1015, with the same circuits, benches and figures, took 89 minutes
wall and 425 CPU minutes: its loop runs started after the spe runs had taken the cores, and
every run's CPU time rose by about half under that load.

The static phase error bench is 8 to 15 times the half minute first planned for it, and with
39 runs it takes about half of a sign-off run's CPU time.

## Limitations

The band search, lock detection, the model, the logic bench, the controller's flow, the
layout, the jitter estimate and the quad bench are not built. The static phase error misses
its limit under mismatch. Each open item is listed with its best
figure in `signoff/pending`.
