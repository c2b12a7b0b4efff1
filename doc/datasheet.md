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

The line's delay falls as vctrl rises. vwin makes its own window, Vlo = Vthn + 0.25 V and
Vhi = Vthn + 0.55 V, from a diode-connected copy of the starve device, so the window follows
the NMOS threshold over process and temperature. Two band bits switch one and two units of
MIM capacitance onto the first inverter of every stage. Band 0 is the fastest.

The detector compares tap 16 with the next reference edge as seen at tap 0, through two
identical buffers (pfdbuf0 and pfdbuf16). Its reset passes through two starved inverters on
vctrl and vbp, so the up and down pulses follow the stage delay across corners. An arming
flip-flop clocked by tap 8 releases both detector flip-flops together, which pairs the
edges correctly for any line delay below two periods. The pump's down current is a copy of
the line's starve current (istarve) scaled by band, and a replica amplifier makes the up
current equal at the present vctrl. This keeps the per-cycle loop gain beta = Kd·Icp/Cf
nearly the same in every band. The loop filter is one 7.8 pF MIM capacitor.

The controller runs from clk_half, which divides the squared reference, so it keeps
running whatever the line does. Reset raises park, which pulls vctrl to VDD (the shortest
delay), and clears arm, both without a clock edge. In manual mode the band comes from CTRL
and the detector is armed without parking. The band search and lock detection are not in
this version.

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
| s4, s6, s10, s15, s17 | out | Taps 4, 6, 10, 15 and 17 sampled at tap 0 |
| VDD, VSS | supply | 1.8 V ± 5% |

## Registers

The register port (addr[1:0], wdata[7:0], we, rdata[7:0]) is synchronous to clk_half.

| Address | Name | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 auto_relock, 2 manual, 4:3 manual_band, 5 restart (self-clearing) |
| 1 | STATUS | 0 lock, 1 lol_sticky, 2 cal_fail, 4:3 band, 7:5 state (0 idle, 1 park, 2 trial, 3 manual) |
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
