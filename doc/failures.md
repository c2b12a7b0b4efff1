# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic simulation at the typical corner unless the entry says otherwise.

## Delay line

**First line three times too slow.** The first cut gave 27.9 ns at vctrl = 0.8 V. The starve
NMOS (nfet_01v8, l = 0.3) has a threshold of about 0.60 V, not the 0.45 V it was sized for.
The starve devices were widened and sized against the measured window of 0.85 to 1.15 V.

**Rising edge up to 30% slower than falling on the first pulse.** A switched-off band
capacitor's bottom plate floats. On the first falling mid edge after a DC start it is driven
below VSS and the off switch conducts. Every bench now lets the line pass one whole pulse
before timing an edge (the line bench starts the reference high, the loop bench's reference
falls once before its first edge).

**NMOS starve current 27% above the PMOS one.** The vbias replica's drain sits at vbp (0.45 to
0.7 V), so the mirror was not exact. The line's PMOS starve devices were trimmed to 3.5 times
the NMOS width, and rising and falling delays now agree within 1% in band 0 and 7% in bands 1
to 3.

**Line bench gave no figures at the slow corner.** In band 3 at Vlo, the 5 ns low pulse of the
reference was lost along the line. The bench uses a 12 ns low pulse.

**Only 6% margin on the fastest delay at the slow corner** (6.66 ns against 7.1 ns). The starve
NMOS was widened from 1 to 1.25 um (5.65 ns), which moved the typical 125 MHz lock point from
0.985 to 0.94 V.

**vwin over its power budget at the fast corner** (113 uW) with 0.22 V of Vlo overdrive. Tail
and load lengths were doubled and the reference resistors resized.

## Combiner and spine

**Duty cycle of 43.4%.** The first latch was a ratioed cross-coupled pair with the stacks on q
and qb, and the set edge waited about 200 ps for the weak keeper. A deskew chain of
cross-coupled pairs after the latch brought set against reset to 3 to 4 ps at every corner.

**Latch did not flip at the slow corner with 0.84 um stacks.** qb only reached 0.42 V against
the keeper. The stacks now pull pulse nodes against a weak pull-up, and those drive a static
NAND latch.

**Mismatch spacing error of 31 ps** with minimum-size deskew devices. Doubling the chain gave
18 ps. The rest comes from the 0.84 um stack devices, which the line's load fixes.

**Mid-trunk repeater pulled lane 3's duty down by 0.57%.** Its output PMOS was widened from 6.75
to 7.5 um.

**Dummy load on tap 16 was 0.18 fF light at slow and cold.** The idle stack drains and the NAND
input are copied onto the dummy nodes.

## Detector and pump

**Replica amplifier lost regulation above 1.2 V.** The kit's standard PMOS loads left the input
pair in triode. Low-threshold PMOS loads at the up source's current density fixed it.

**Switches too small.** With PMOS w = 2 and NMOS w = 1, a 150 ps pulse pair lost about 2 fC
(about 40 ps of phase error), because the down side's drain node recovered slowly. Both are
w = 3 now.

**Up and down pulses of unequal length.** The up pulse lasts from up rising to upb rising and
the down pulse from dnb falling to dn falling, so skew between the two drive paths lengthened
one and shortened the other by about 30 ps. The down side now takes one more inverter with its
outputs swapped, and a dummy inverter balances the load. This is balanced at the typical corner
only. With nominal devices the row reads 12.6, 12.7 and 9.6 ps at the three corners, but an earlier run of the bench that took the window from a coarser sweep read 16.7 ps at the fast corner, so the margin is small.

**Reset pulse too long.** Line-sized starved inverters gave 460 ps pulses. Starve devices four
times larger give about 250 ps.

**Up and down paths differed by 11 ps.** The reset NOR's series stack loaded the two sides
differently. The stack is now split, in opposite order on each side.

**Park too slow.** At w = 2 it took 120 ns to pull the filter to 95% of VDD, so it is w = 4
(60 ns).

**Static phase error under mismatch far over its limit.** The mismatch run of the CI run on
commit c218119 read up to 64 ps, and 13 of 36 samples put the zero beyond the swept 30 ps. In
one sample the minimum-size pfdbuf buffers on taps 0 and 16 alone differed by 67 ps, because
their first inverters switch on starved edges of about 300 ps. Not fixed yet; the buffers need larger devices, which load every
tap.

## Reference path and samplers

**Dynamic node leak with the reference stopped low.** At the slow corner and 125 C, clkdiv's
output node leaked across mid-supply within microseconds, which would hand the logic a slow
spurious clock edge, and a tapsamp output flipped after 14 us. A weak long-channel keeper now
holds each output node, at the cost of clock-to-output time (clkdiv 182 to 277 ps).

**Irregular clkdiv start while the supply ramps.** An edge during the ramp left inner nodes near
mid-supply. With the keeper, the divider runs cleanly from the first edge after the supply is
up at all three corners. A runt during the ramp is still seen at the fast corner, so the
controller must be held in reset until the supply is up.

**refbuf edges too slow.** The first sizing gave 75 and 65 ps edges, so both inverters were
doubled.

## Behavioural models and benches

**Behavioural line would not find an operating point.** Its inverter nodes were driven only by
current sources. Each inverter now pulls its node towards a target rail through a current
limited by the square-law starve device, which gives it an output conductance.

**Behavioural loop stopped with "timestep too small" on reference edges.** Swapping blocks one at
a time showed the behavioural refbuf at fault: its steep voltage-source comparator. It now
drives a current into a resistor.

**Loop bench preset 260 ps off instead of 100 ps.** The lock voltage was extrapolated 31 mV past
the refine points, because the coarse scan loads the taps with plain stack gates and the refine
runs with the real combiner, detector and sampler. The refine now re-centres, up to three
rounds, until its points bracket the lock point, and it drives the line with the loop's own
reference (period T, 50% duty), because rising and falling edges in flight disturb each other
through the bias.

**Spacing error read exactly 100 ps.** The last output cycle of each phase in reference cycle 47
ends on the stepped reference edge. Duty and spacing windows now stop half an output period
before the step reaches the lane.

**Loop bench preset 680 ps early at the slow corner.** The refine timed the third rising edge by
count. At the slow corner the first pulse after the DC start was lost on the lower-vctrl lines,
so the count paired each tap 16 edge with the wrong tap 0 edge and read two periods. The fitted
gain came out as 289 ns/V, the preset was wrong, and the loop was still settling in the judged
cycles (16.3 ps against 15). The refine now pairs edges by time and starts the reference high.

**Goals on the reset bench were never measured.** `signoff run` runs only the benches that a row
of the specification uses, so the reset bench's goals found no figures and failed the run. The
goals stay in the sign-off configuration and stand open on the pending list with a reason marked
as the tool's; `tests/reset_bench.py` runs the bench with `signoff sim` and holds the same bounds
meanwhile.

**Logic bench dropped with those goals.** The same edit removed the `logic` bench, which runs
the controller's Icarus reset test, so the row logic_reset_unknowns found no bench and failed
the next CI run. The bench is back in the sign-off configuration.

**Co-simulated controller parked the line at start.** A reset at time zero raises park and pulls
vctrl to VDD, which destroys the preset. The loop bench starts the controller from preset
register contents in the co-simulation wrapper (manual mode, its band, park and arm low), and
the reset itself is covered by the reset bench.
