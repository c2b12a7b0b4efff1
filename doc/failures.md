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

**Minimum tap buffers gave 20 ps rms of skew each.** A tap edge of under 4 V/ns turns the
threshold mismatch of a minimum first inverter into skew, and tap 0 against tap 16 showed
about 28 ps rms. The first inverters of both tap buffers are now four times wider at l = 0.3
(2.2 ps rms in 40 mismatch samples), and the second inverter of every stage has starve
devices 3.5 times the first one's, so the larger load keeps the stage delay and tap slope.

**Lock pattern on taps 6 and 10 had almost no margin.** At 40% reference duty the fall of tap
10 came 54 ps (typical) and 16 ps (slow) after tap 0, because falls run up to 45 ps a stage
faster than rises and tapbuf0 carries five clock inputs. tapsamp now reads taps 5 and 11, which
gives at least 187 ps at every corner and still catches a line at two or three periods.

**Bias lag of the line.** The first edge launched after a vctrl step shows only 84 to 86% of
the delay change at typical and slow, because vbp settles in C·Vov/(2I) with about 0.45 pF of
starve gates on the diode of vbias. A faster mirror does not fit the 0.1 mW budget of vbias
without moving vbp across the window and with it the rise and fall match. Not fixed. The model
carries the lag as a measured time constant (0.7 to 0.9 ns).

## Window comparator

**Band search found no band for 110 MHz in some fast-corner parts.** Each of vwin's three limits
came from its own comparator with a w=1 l=0.5 input pair and mirror load, on a reference from one
minimum diode (w=0.42 l=0.45), and each moved by about 20 mV rms with mismatch (a DC sweep of vwin
alone outside the benches, 30 samples at fast: guard 0.933 to 1.022 V against 0.964 V nominal). At
fast, band 3 reaches 9.09 ns only about 30 mV above the nominal guard, so where the guard sat 45
mV or more high, band 3 locked 110 MHz inside the guard and the search ended in cal_fail. The spe
bench now prints the part of the 110 to 140 MHz range that the search leaves without a band, from
each sample's own trip points and line, and the row band_search_mismatch holds it at zero. On the
old vwin it read 13.7, 6.4 and 6.2 MHz in 3 of 12 fast samples (signoff sim of the spe bench). The
diode is now sixteen units of its own length in four series strings, the input pairs are w=4 l=2
and the loads w=4 l=1, and the guard and step resistors are wider, so the guard moves by 6.7 mV
rms (4.4 mV from the reference and 4.3 mV from the comparator, in a DC sweep of vwin alone outside
the benches). A single long diode of the same W/L was tried first and moved the trip points by 20
to 28 mV between corners, where the series strings keep the old trip points within 0.6 mV at the
three corners. With the new vwin every sample finds a band at every corner (signoff sim of the spe
bench and the CI run on commit edfe77d, 12 samples at each corner), and where band 3 is needed at
fast it reaches 9.96 to 10.20 ns at the guard.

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

**Lane duty of 45.4% at slow transistors, -40 C, 1.71 V, RC high.** Each spine repeater's first
stage drove only the second's gates (fanout about 2.5 in the root, 1.5 in the mid-trunk
repeater) while the second drove 120 to 130 fF, so the second stage's PMOS set the output's rise
and its weakening at cold went uncancelled: the root took 1.7% off every lane and the mid-trunk
repeater 1.3% more off lanes 2 and 3. The duty row was judged only at the three corners, where the
fast corner, the only cold one, read 47.99%. The lane duty bench now judges every crossing of the
supply and temperature ends (row lane_duty_crossings). The second stages are now about twice as
wide (root 19/7.2, mid 19/6.5), so both stages carry the same load per micron and a shift of p
against n strength moves rise and fall alike, and their p/n ratio centres the lanes: 48.48 to
51.20% over the twelve crossings, from 45.43 to 51.01% (lane duty bench, signoff sim, line
extracted). A first try at equal effort with the old p/n ratios read 47.96 to 50.42%, its low end
at fast transistors, -40 C and 1.71 V.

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

**Pump charge not monotonic in the static phase error bench.** With a 50 ps maximum step and
ngspice's default charge tolerance the net charge scattered by about 0.5 fC between offsets,
which explains many of the earlier samples with no zero in the sweep. The bench now sets
chgtol = 1e-17, which agrees within 0.3 ps with a run at 5 ps steps.

**Drive chain moved the nominal zero.** Widening the detector's drive chains uniformly moved the
zero of the pump charge from 3 to 11 ps, because the last PMOS to NMOS ratio sets the balance
of up and down charge. The last PMOS is 1.5 um against a 2 um NMOS.

**Static phase error under mismatch still over its limit.** After three attempts (committed
detector, 80.6 ps; larger buffers, flip-flops, drives and pump sources, 35.6 ps at typical;
pump sources back to their old size and a larger replica amplifier, 21.4, 38.0 and 18.5 ps at
typical, slow and fast) a random part of about 16 ps rms remains. The pump's output and replica
currents match within 0.5% and the flip-flop timing of the worst sample is within 3 ps of
nominal, so charge injection at the pump switches is the remaining suspect. Not fixed.

**Bandwidth under 1.5 MHz at the top of the window.** The model bench read beta down to 0.055
at Vhi (slow, band 0), while the largest beta, 0.19, sits at Vlo at the fast corner. The loop
filter was cut from 7.8 to about 5 pF, which raises every beta by 1.54, but the fast corner's
beta at Vlo then reached 0.34, over the 0.302 that 8 MHz allows at 140 MHz. vwin's diode was
lengthened so that Vlo sits at Vthn + 0.32 V instead of 0.25 V with Vhi where it was, and the
filter is 4.8 pF. beta now spans 0.093 to 0.232 over corners, bands and window ends (1.70 to
5.88 MHz). The raised Vlo left band 1 only 8.6% of band 0's range above the 50 mV guard at the
slow corner, so the guard is about 40 mV (15.5%).

**Static phase error set by the reset pulse and a pulse current mismatch.** In short pulses the
pump's up current exceeded its down current by 7 to 23% over corners and vctrl, while the replica
loop matched them at DC. At lock both pulses last the reset time, so the down pulse must outlast
the up pulse by about Tr·(Iup/Idn - 1), 24 ps at 8% and 300 ps. The drive's skew cancelled
that at typical only, and the random mismatch of the currents times the same pulse gave most of
the 16 ps rms. Widening the reset delay's starve devices to 7 and then 12 times a line inverter
shortened the pulse by only 10 to 13 ps, because the reset gate (about 50 ps) and the flip-flop
clear (84 ps) dominate. The clear devices were doubled instead (pulse 255 ps at slow, from 318).

**Wider drive chain with wider switches.** A drive 3.5 times wide with w = 8 switches gave no
further random reduction and moved the zero by -7.5 ps. The drive is 2.5 times its first size.

**Up sources at w = 80, l = 2.** The up and down slopes of charge against offset split (39.4
against 33.7 uA at typical) and the charge went non-linear. Rejected.

**Every pump switch at l = 0.3.** The random spread fell about 10%, but slow moved 5 ps against
fast and the corner spread grew to 10 ps, and at w = 12 the slopes went non-linear. Only the NMOS
switches are at l = 0.3, where the down pair's threshold difference alone moved the zero by
9 ps in one slow sample at l = 0.15 and by 5 ps at l = 0.3. These longer switches make the down
current of a short pulse depend on vctrl, and the up to down ratio now spans 0.96 to 1.20 in
band 0 and 0.81 to 1.60 in band 3 at slow (model bench). Band 3 is not used between 110 and
140 MHz, but the switches are to be revisited.

**Static phase error under mismatch still over its limit after a fourth attempt.** With the
faster clear, the wider drive, the wider switches and a replica pair of twice the area, the
worst of 12 samples reads 15.6, 17.0 and 16.6 ps (typical, slow, fast), against 21.4, 38.0 and
18.5 ps before. The random part is 5 to 6 ps rms, but the nominal zeros sit about 10 ps apart
over the corners (+7, +5 and -2 ps), and no single drive skew fits every corner. Not fixed.

**Detector and pump side deck disagreed with the bench.** Its first mismatch draws did not
match the bench's, because it ran without the init file that the sign-off tool writes
(ngbehavior=hsa). The init file is copied into every run folder of such a deck.

## Reference path and samplers

**Dynamic node leak with the reference stopped low.** At the slow corner and 125 C, clkdiv's
output node leaked across mid-supply within microseconds, which would hand the logic a slow
spurious clock edge, and a tapsamp output flipped after 14 us. A weak long-channel keeper now
holds each output node, at the cost of clock-to-output time (clkdiv 182 to 277 ps).

**Irregular clkdiv start while the supply ramps.** An edge during the ramp left inner nodes near
mid-supply. With the keeper, the divider runs cleanly from the first edge after the supply is
up at all three corners. A runt during the ramp is still seen at the fast corner, so the
controller must be held in reset until the supply is up.

**Spur at half the reference.** clkdiv's TSPC clock gates loaded ref_sq differently on
alternate edges, which put 0.32 to 0.38 ps of even-odd pattern on tap 0 and about 0.7 ps of
alternation on tap 16's error at lock. Two inverters inside clkdiv now drive its clock, so
ref_sq sees the same load on every edge (below 11 fs at every corner).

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
uses, so the reset bench's goals found no figures. They are now rows of the project's own in the
sign-off configuration, which makes the run include the bench.

**Logic bench dropped with those goals.** The same edit removed the `logic` bench, which runs
the controller's Icarus reset test, so the row logic_reset_unknowns found no bench and failed
the next CI run. The bench is back in the sign-off configuration.

**Co-simulated controller parked the line at start.** A reset at time zero raises park and pulls
vctrl to VDD, which destroys the preset. The loop bench starts the controller from preset
register contents in the co-simulation wrapper (manual mode, its band, park and arm low), and
the reset itself is covered by the reset bench.

**`make loop` failed on a fresh clone.** ngspice was handed a relative run folder and looked for
the deck relative to the folder a second time. Run folders are now made absolute, and a test
runs a deck from a relative folder.

**Behavioural line snapped to the time step.** A sharp input threshold switched each fitted
inverter on the next 10 ps step, +30 ps on rises and -44 ps on falls against the table. Each
inverter now switches on the previous one's ramp through a soft threshold, and the line matches
its tables within 1 ps. ngspice's B-source pwl also extrapolates outside its table, so the
control is held inside the grid as in the model.

**Step response fitted as a first-order decay.** A DLL follows a reference step from the next
edge, so only the pump's one-cycle correction is left and then decays. The fit takes
beta·step·(1 - beta)^k, so a dead pump reads zero.

**Model line delayed every correction by a cycle.** Holding each edge's delay from its launch
made the model's response second order (0.22 a cycle against 0.17). Each model stage now reads
the control as the edge reaches it.

**Characterisation tripped on its own decks.** A reduced top level left unused outputs floating
(singular operating point), band 3 swallowed a half-period pulse near Vlo, and a delay guess was
too short at the slow corner. Unused pins are tied, timed pulses are a whole period wide with
half-period probes only for the stop voltage, and a short window fails loudly.

**Pump read up to a fifth high.** Bench pulses of 0.3 and 1 ns on the pump's switches gave a
larger current than the detector's own 0.22 to 0.33 ns pulses draw. The characterisation now
uses 0.2 and 0.4 ns pulses.

**Line bench read the wrong vector.** A loop index named like a node made ngspice read the node
after each transient, which wrote the guard delays into the Vlo slots. The index is renamed.

**Cold start stopped the bench instead of failing the row.** A start that ended in cal_fail
stopped the model run, so no figure reached the row. The run now reports the whole bound of
4096 reference cycles as its time and prints coldstart_locked = 0.

**Loop bench stopped at the fast corner.** The first look at beta from the preset's decay
could not be fitted there, because the faster loop with the bias lag overshoots within the
fitted cycles, and the failed fit stopped the bench before its check run and comparison. No row
reads that figure, so a failed fit is now reported and left out.

**False-lock starts the line cannot reach counted as failures.** With the raised window, band 3
reaches only 2.56 periods at typical and 2.1 at fast, so the model's starts at two and three
periods could not be set up and were counted as failed assertions. They are now counted apart
and printed.

**Planted logic fault no longer caught.** Dropping s4 from the lock pattern left the logic
bench passing, because with taps 5 and 11 the sample of tap 5 also reads 1 at three periods.
The design is not weakened for it. The logic fault is now a band search that ignores vguard,
which a new cold start case (band 0 locking between Vlo and the guard) catches.

**Lock error at the slow corner.** The split's settling run at slow read 17.4 ps against 15 ps.
Its cycle errors scatter from -10.7 to -17.4 ps around the detector and pump offset at slow,
which the drive chain's up and down balance, tuned at typical, leaves there. Not fixed.

**Planted logic fault stopped the logic bench.** Under the band search that ignores vguard the
controller's directed test ended on `$fatal`, so the bench exited before the logic bench printed
its counts and the fault's row gave no value instead of failing. The directed and reset tests
now print their counts and finish, and the runner fails on a non-zero count only outside the
sign-off tool.

**Characterised line delays up to 1% long.** At a maximum step of PERIOD/50 (160 ps) the line's
delays at slow came out up to 100 ps longer than at 40 ps, and the lock vctrl from the tables
sat 6 mV from the transistor loop's (slow, band 0). A ten-cycle check started there began 128 ps
early. The line runs now take an 80 ps step, 20 to 50 ps from the 40 ps result.

**Shorter settling between line levels moved the bias lag.** With 10 ns instead of 20 ns after
each vctrl step, the share of the lag step still to come a period after it read -0.20 instead
of +0.03 (typical), so the delay still moves after 10 ns. The 20 ns settling stays.

**Fitted settling run alternated between even and odd cycles.** With the combiner and spine
left off, the fitted line at a 10 ps step gave tap 16 errors of -13.7 and -15.1 ps on alternate
cycles at slow, and the step response fitted a beta 1.32 times the model's. At 5 ps the
alternation is 0.15 ps and the response is smooth. Stricter truncation error control at a
20 ps step (trtol 1) did not help.

**Check run read a reference step as one cycle.** In a DLL a reference phase step moves tap 0
and, one period later, tap 16 alike, so it shows as a one-cycle error and the loop answers with
one correction, which then decays. A check run started at the model's lock point, with the
lanes judged over cycles 2 to 5 and a 60 ps reference step at cycle 6, failed in the CI run on
commit 614d51f: at slow vctrl ended 0.15 mV under where it was at the step, because the loop
was still drifting from the DC start, and the spacing read 23.5 ps at slow and 29.5 ps at fast
over cycles in which the combiner and spine had not yet settled. The model's lock point and the
transistor loop's differ by 40 to 60 ps at slow and fast, so a 60 ps late start left nothing
clear to correct at fast, and a 150 ps start left enough error in the last cycles for 35.6 ps of
spacing at slow. The check starts 100 ps late, shows the correction over cycles 2 to 11, and
judges the lanes over its last four cycles (22.7 ps of spacing at slow, 4.5 ps at fast).

**spe bench clocks started low.** The first tap 16 rise came 640 ps late and later ones 5 to
10 ps off, most likely through the floating band capacitor plates. The line's clocks start high
and fall once before their first rise, each where it would fall in a running line.

**spe bench's last cycle missed a falling edge.** It read 0.04 fC (about 1 ps) high. Every clock
now falls after its last rise too.

**spe bench's first compared cycle.** It read 1.4 to 1.8 ps off the others and pulled the pump
current 3 to 7% low, so it only warms the pump.

**spe bench's charge tolerance.** At 5e-17 the fast corner's zero spread 1.7 ps over shifted
offset grids and at 1e-16 it read 1.1 ps high. The bench takes 3e-17 (0.2 ps rms over grids).

**spe fit width too narrow for five offsets.** With 15 ps spacing a 30 ps fit width refused zeros
near the centre. It is 45 ps, so every point takes part.

**Device bypass gave a false operating point.** With bypass on, the lock pattern bench's DC
operating point converged with vctrl at 0.105 V against its 0.96 V source after dynamic gmin
stepping failed. No deck uses bypass.

**A 50 ps step moved the line bench's figures.** Delays moved by up to 36 ps (0.77%) and the
stage spread from 2.49 to 4.35 ps, so the line and lock pattern decks keep 20 ps and simulate
less time instead.

**Reset bench sampled its reset late.** The bridge reads rst_n only at time points, so a larger
step moved the park delay by 7.5 ps. The reset ramp is written in 10 ps pieces, and the park delay
is within 4 ps of a run with 2 ps pieces.

**`delete all` in ngspice also drops the save list.** The lock pattern deck, which pauses and
resumes its search runs, saves every vector.

**Fitted line check failed at slow in the CI run on commit 3cb861b.** The split's check of the
fitted line against its tables at the lock point read 1.6 ps on rises and 5.06 ps on falls,
over its 5 ps bound, and the slow loop bench stopped. The same check read 2.7 and -0.6 ps at a
10 ps step and 0.8 and 1.7 ps at 20 ps, so the fitted line's error moves by about 5 ps with the
time step. The bound was raised to 10 ps, which still caught a line that snaps to the step (+30
and -44 ps). With the reduced line of the split (below) the check reads within 1.2 ps, and the
bound is 5 ps again.

**Unloaded outputs at -40 C.** At the fast corner the characterisation's line runs took 9 to 13
Newton iterations per time step against 4 to 5 at 27 C, and two and a half times the CPU time of
the typical corner. Removing parts of the netlist one at a time traced it to inverters driving
nothing: 27 of the line's 36 buffer outputs, the combiner's four dummy outputs (phb) and, in the
characterisation's reduced top level, the latch inverters whose deskew pairs are left off. At
-40 C such a node, with only its own junctions, converged slowly at the 80 ps step. Every buffer
output that nothing uses now ends in an 8 fF stub at the line's edge, where every tap is brought
out, each phb carries the 16 fF that ph drives, and the reduced top level 6 fF for each missing
deskew pair. At fast the line run with the whole combiner went from 45343 to 27321 iterations and
a band without it from 43044 to 25299; at typical the first went from 17040 to 17875. The solver options tried (gmin, abstol, vntol, rshunt) left the count alone, and
tighter step control only traded iterations for time points. The same 8 fF inside every stage,
on the detector's inputs too, moved the static phase error at typical by +1.7 to +2.3 ps, so the
stubs stand only where nothing else loads the output.

**Lag steps made band 0 the longest line run.** Carrying the lag steps after its five levels, the
band 0 run set the characterisation's length and with it the start of the typical whole loop. The
steps run on their own, after one warm-up level near them, beside the four bands. The lag read
0.72 ns at typical against 0.78 ns when it followed a jump from Vlo.

**Fitted line too slow for the split.** The settling run's behavioural line needed a 5 ps step,
and still alternated by 1.1 ps between even and odd cycles at slow, so it cost 868 s of CPU
against 265 s for the ten-cycle transistor check. The split now takes a reduced line,
vcdl_split, with stages that end only at the taps the detector and tapsamp read, at a 20 ps
step: 236 s at slow, alternation 0.02 ps at slow and 0.11 ps at fast, fit check within 1.2 ps.

**Fitted ramps snapped to the time step at 20 ps.** A drive of max(tanh, 0) has a kink at the
threshold, and tap 16 alternated by 0.7 ps on rises and 2.4 ps on falls. The drive is the cube of
tanh, which switches on with zero slope and curvature.

**ngspice's `**` cost each rising stage 0.3 ps.** Its derivative of `**` at zero put the fit check
at -3.6 ps for 10 to 20 ps steps. The cube is written as a product on a separate switch node.

**No operating point for the reduced line at fast.** Gmin and source stepping failed, then ngspice
stopped on too many analog and event-driven alternations at the tapsamp bridges. A `.nodeset`
puts every ramp at the top, where the reference starts.

**Tap 0 alternated by 2 ps at fast.** Stage 0 switches within a few picoseconds on ref_sq, and the
solver's error control ignored a 100 fF ramp. Stage 0's ramp is 10 pF, and 1 pF on the others took
the alternation from 0.17 to 0.11 ps for 6% more iterations.

**Loop bench failed on a missing band.** The loop bench's characterisation leaves out bands above
the one it locks in, while the fitted line's control needed all four. It now writes terms only for
the bands in the file, and a line switched to a band that was not characterised fails its run.

**Typical whole loop slowed by the other benches.** In the CI run on commit 299625e the other
benches' runs yielded to it at niceness 5 only, and with six characterisations of six runs each
the load reached 27 on eight cores: the whole loop got 70 to 90% of a core while they ran, and
the same runs' CPU times spread with the load (vwin's DC sweep at typical took 2.8 to 3.7 s in
different benches of that run). The other benches now yield at
niceness 10 and run three characterisation runs at once, or six on an idle machine. In the CI
run on commit 68726bf, with the same figures, the whole loop ran on a whole core and the sign-off
run took 35.4 minutes and 196 CPU minutes instead of 43.4 and 231.

**The spe bench on the whole line cost three times the CPU.** Once the line was drawn, the spe
bench was moved from stand-in stages to the whole line, with tap 16's offset commanded by the
reference period and each rise placed during the run from the delays measured so far. A nominal
run took 3.05 CPU minutes against 1.01 at the same load, which the 39 runs of the sign-off run
cannot carry. The spe bench went back to its short lines of stages, now built from the drawn
stage cell extracted alone. The characterisation's detector run keeps the whole line: its
stand-in stages had given a strongly bent charge curve (the same charge at +15 and +30 ps),
which pulled the detector offset from 1.7 to 6.8 ps, and it runs six times in a sign-off run.

**spe judged a band that the loop skips.** The bench took the first band whose delay at Vlo
reached the period, where the band search takes the first whose lock point lies at or above the
guard. In the CI run on commit 68726bf it measured band 0 at typical and fast, where the loop
locks in band 1. It now applies the search's rule.

**spe gave no value in three fast samples.** Once the band choice followed the search, three
mismatch samples at fast had every band's 110 MHz lock point under the guard (vwin's guard moved
up to 1.007 V with mismatch in one of them), where the search rejects band 3 too and sets
cal_fail, and the bench stopped. It now measures the detector at band 3's lock point there,
which the loop holds in manual mode, and says so in its log.

**Quad bench: a slow bias tail after a vctrl step.** A 58 mV step left tap 16 drifting 70 ps
over the next two cycles, so levels stepped in one run were not clean. Each held level of the
quad bench starts from DC.

**Quad bench: a held vctrl shunted the line's own kicks.** With vctrl held by a source all the
time, the line read 3 ps faster than at the same vctrl in the closed loop. vctrl floats through
each cycle and is reset only briefly before mid-cycle.

**Quad bench: the detector's charge bends near zero.** Points 20 ps either side put the zero
7 ps off and 8 ps either side 2.8 ps off; 4 ps failed at slow, where the run starts about 25 ps
from the zero. The bench keeps 8 ps and prints the residual that the closed cycles show.

**Quad bench: a charge read at a stop differed from the finished waveform** by 0.07 fC (about
2 ps). A bench integrator replaced the measure at the stop.

**Quad bench: a 1 mohm hold switch stopped a run with "timestep too small".** It is 10 ohm.

**The model read half the line's gain at Vlo.** The model's line table starts at vstop, the level
below which the slowest band stops passing edges, and holds its end value beyond the grid. The
gain was a centred difference over 2 mV, so where vstop equals Vlo it took one side off the end
of the table and read half the slope. In the CI run on commit 68726bf that was so at typical
(band 0 at Vlo: 23.3 against 46.6 ns/V) and at fast, and the loop bandwidth at Vlo read half of
what the line gives: on the same parameter files the corrected model gives 2.39 to 7.75 MHz at
typical (reported 2.39 to 3.54) and 2.36 to 12.56 MHz at fast (reported 2.36 to 5.41), where
the limit is 8 MHz. The difference is now taken on the inner side alone at an end of the table.
The fast corner's high end is a real miss of the design, left open in the list of open items.

**`make loop` simulated the schematic line after the line was drawn.** Outside signoff the bench
gathered every netlist from `spice/`, so the README's main command ran the bare schematic line
(`line_extracted = 0`), which runs about 30% faster than the extraction and locked 125 MHz in
band 2. The bench now takes the extractions that `signoff/fairtap.toml` names for the drawn
cells, and stops when one is missing or is not an extraction.

**The logic bench ran on hand-typed parameters.** `tests/cases/model_typical.params` was typed
from the first loop's datasheet and had drifted 68 mV in the window, 10 mV in the guard and 35%
in the line's delays. It is now the model bench's own file at typical (`make model-params`), and
three rows of the model bench fail when the committed file goes stale. On the new file the case
`three_periods_manual` fails, because band 3 reaches only 21.7 ns (2.71 periods of 125 MHz) at
vstop, so the loop drives vctrl under vstop and the model's line stops. The case stays in as a
listed miss, counted apart from the bench's failures.

**Merging the spe bench's frequencies into one transient moved the zero by up to 20 ps.** The
vctrl step between two lock points leaves the pump's replica loop settling for several cycles,
so every frequency keeps its own analysis and warm cycle. Driving one ngspice process per
circuit through a pipe, with the sources re-timed between analyses, saved only 7% of the
bench's CPU and moved two nominal zeros by 0.2 ps. It was not adopted.

**The line tables depend on the settle time.** The line's delay is still moving 20 ns after a
vctrl step, because vbp settles slowly. In band 0's run at typical the fall at Vlo came out 1.7%
shorter with a 12 ns settle and 1.6% longer with 40 ns, so the characterisation's settle could
not be cut to save CPU.

**The loop's check run started 121 to 390 ps from its command.** The loop decks start from a DC
point where the controller's outputs are still low. band0 then rises, and 26 fF of the drawn
line's wiring couples it into vctrl, 12.7 mV at fast, while the pump's replica amplifier is
knocked off vctrl for about 30 ns. At typical the floating band plates start to swing on the
first falling edge and add 2.3 mV. The check run now holds vctrl through a conductance, steers
the hold to the transistors' own lock point from cycle 3's error and only then releases it. The
same 26 fF will kick vctrl by about 10 mV at every band switch in the chip, which the model does
not carry.

**The line tables read the delay long at lock.** At the characterisation's 80 ps step a line run
reads 8.118 ns where a 10 ps step reads 8.062 ns (typical), so the model's lock point lies 15 to
38 ps off the held transistor line. The check run no longer depends on it, and the bench prints
the error as `check_lock_point_err_ps`.

**A 20 ps step did not make the whole loop cheaper.** At typical it gave the same lock, duty,
spacing and power within 0.5 ps and 0.1%, but took 30.3 CPU minutes against 26.8, because the
solver's own step control sets the step around the edges.

**A stop in the lock pattern search moved its margins by 3 ps.** A `stop when time > 23.25n`
puts a breakpoint into the time steps, and the fast margins moved from 394.16 to 397.56 ps and
from 454.15 to 450.79 ps with the lock point unchanged. The line bench's early stop sits on one of
the source's own breakpoints (12.7 ns), which leaves its delays the same to ten digits. The lock
pattern margin carries about 2 ps of time-step noise, so its search was left as it is.

**The quad bench refused a converged operating point.** With the extraction written in a fixed
order, one typical mismatch sample's operating point needed true gmin stepping after dynamic
gmin stepping failed. The bench's strict check refused the note "Dynamic gmin stepping failed"
although the next method completed, and the sample gave no value, which failed the CI run on
commit 273a33e. Strict runs now accept a failed stepping method only where a later one completes.

**The line bench's early stop failed at the slow, cold crossing.** Each of its runs paused once
tap 8 and tap 16 were both high after the timed edge, which holds only for line delays under
about 24 ns. At ss, -40 C, 1.71 V and RC high band 3 reaches 23.1 ns, the pause came before the
timed edge reached tap 16, and the measure that decided the rerun failed in the log, which voids
the run for signoff (`make crossings` after the CI run on commit f710d50). The early stop was
taken out again; it had saved about 3 CPU minutes a sign-off run.

## Layout

**Multi-finger devices came out merged and vias went missing.** The layout script set Magic's
units to microns, but the kit's device generators and via procedures read box sizes in internal
units, so multi-finger gates were drawn merged or bent and vias were not drawn at all. The script
now leaves Magic in internal units and scales `select bbox` by 5 nm.

**MiM capacitors too close to other met3.** Magic's full rules keep any unrelated met3 1.34 um
from a MiM capacitor (capm.11) and bottom plates 1.2 um apart, where the KLayout deck asks only
0.5 um. The plates are spaced 1.2 um, lowered clear of the vctrl track and start 1.34 um from
mid's via stack.

**bot1 shorted to bot2.** After the capacitors moved, bot1's met2 drop crossed bot2's met2 run
and LVS found 18 nets fewer than the schematic. The bot2 run was moved lower.

**Extracted line 31% slower than its schematic.** The schematic had been sized on 2 fF wire
estimates on mid and tap, and its fastest delay at slow was 6.20 ns against 7.1 ns. Drawn, each
mid node carries about 4.5 fF of wiring, each tap 6.6 fF, and the floating band-0 bottom plates
about 1.4 fF (bot1) and 3 fF (bot2) to fixed nets, partly the MiM plates' own fringe. The
extracted fastest delay read 8.14 ns at slow, so the loop could not lock at 125 MHz there.
Shorter wiring (control tracks over the gate contacts, pins on met2, capacitors lowered) took
typical only from 6.44 to 6.19 ns. The four starve devices of every stage were then widened
1.5 times, chosen from the extraction with only those widths scaled (1.35 times gave 6.75 ns
and 1.55 times 6.29 ns at slow). vbias and the pump are unchanged, so the pump current at a
given vctrl stays as it was and the lock points move back towards the schematic's.

**Switches limited the widened line near Vhi.** With only the starve devices widened, the
switches set the current near the top of the window, so the delay flattened there (gain at Vhi
5.9 against 8.2 ns/V at typical) while the pump current, mirrored from the bias replica, kept
rising, and the loop bandwidth at Vhi fell to 1.47 MHz at typical. The four switches of every
stage were widened 1.5 times as well, keeping their ratio to the starve devices, which gave back
8.2 ns/V at Vhi and 6.20 ns fastest delay at slow on the drawn line.

**Magic's finger merge gave stages that were not alike.** ext2spice's merge keeps one finger's
junction areas times M, and whether it keeps an end finger or an inner one changed from stage to
stage: sn2's drain area came out 25% high in some stages and the stage spread read 2.53 ps
against 1.51 ps. The project's extraction script merges the fingers itself and sums the areas
on each node. A first filter for capacitors printed as zero also matched values such as
0.078 fF and dropped half of the wiring; comparing the total with signoff's wiring figure
caught it.

**DRC difftap.3 after the resize.** sn2 at 2.63 um a finger came within 0.23 um of the substrate
tap, and the tap moved 0.25 um along both rails.

**mp2 did not fit under the VDD rail at 6 um.** As two fingers of 3 um the generator spaces the
fingers 0.48 um apart, 0.23 um more than the gap to the tap buffers. The tap buffers in both rows
moved 0.24 um along the stage, which the space to the next stage allowed.

**mp2's second gate was left open.** At that finger spacing the generator puts the second
finger's gate contact above the diffusion, whatever topc and botc say. A poly bar below the
diffusion joins it to the first finger's contact.

**The drawn line's row was refused by its own configuration.** `signoff/vcdl.toml` listed vbias
and vwin, the schematic neighbours of the line bench, as cells, and a listed cell without layout
makes kind analog refuse the row. Only the drawn cells are listed now, and the row's deck
includes the two schematics itself.

**The extraction changed from run to run.** Magic writes the coupling capacitors in a new order
on every run, and ngspice numbers nodes in reading order, so the spe figures moved by 0.1 to 2 ps
between CI runs with nothing changed. The extraction script writes every element sorted and
renumbered, and a test builds the layout twice and compares the two netlists byte for byte.
The script also stops on any line of Magic's output that it cannot place; before, Magic's
`$ **FLOATING` notes on 222 substrate capacitors had passed through unread.

**Merged fingers carried one finger's mismatch.** The extraction wrote a merged device as
`m=N`, but the kit's mismatch term reads `mult`, so the N fingers shared one draw with the spread
of a single finger, sqrt(N) times too wide. Twenty samples at typical gave a 4.6% current spread
for `w=3.96 m=7`, 1.3% for seven separate fingers and 1.5% with `mult=7`. The extraction now writes
`mult=N` beside `m=N`, nominal runs are unchanged, and a test checks that the two agree.

## Quadrature spacing

**The quadrature spacing is set by the line, not the combiner.** Split by part (quad bench,
six samples, typical), the stage-to-stage delay spread is 8.7 to 13.9 ps rms, the combiner's 4 to
11 and the spine's 2.5 to 6. Every 500 MHz edge waits on the first inverter's 2.25/0.3 starve
NMOS, whose area sets most of the stage spread. Doubling the combiner's latch and deskew devices
and the spine's repeater inputs took the worst sample only from 44.5 to 41.5 ps. A trial with
that starve device at three times its area read 31.1 ps.

**A smaller part can raise one sample.** With the spine's spread reduced, sample 5 rose from 29.2
to 32.6 ps, because its spine error had cancelled part of its stage error. A change is judged by
each part's rms as well as by the worst of six.

## Jitter estimate

**Kick sensitivities carried numerical jitter.** At a 40 ps maximum step the clean edges of the
kicked chain wandered by 0.4 ps rms from cycle to cycle, as large as the shifts being read. The
kick run uses a 20 ps step, where the floor on the line's slow edges is 0.095 ps (a 10 ps step
gave 0.015 ps for 1.8 times the CPU).

**Flicker noise is not 1/f.** A fixed 1/f fit of the kit's noise currents missed points by up to
56%. The exponent is fitted for each node (0.84 to 1.18).

**A wire resistor held at both ends added its thermal noise to the probe.** In `.noise` the
spine's wire resistors sat between two held nodes, so their noise went into the probe current.
The spine's noise circuit uses two copies, one for each end.

**The chain's first cycles after DC were irregular**, because the combiner's latches start in
either state. The bench takes its timing from a later cycle.

## Controller flow

**The flow's worst-slack metric mixes its corners.** With CORNERS = slow fast the flow's final
metrics hold only the worst slack over both corners. A hook in the final report session
(`flow/corner_slack.tcl`) writes each corner's worst setup and hold slack to its own report, and
the bench checks them against the flow's own metric.

## Run time

**CI over its CPU budget because simulations slowed each other down.** The CI run on commit
3dfc88b gave the same figures as the one on f710d50 in 241 CPU minutes against 256, spe taking
57.4 against 69.9 where it ran first, at a load of 8 to 11, instead of beside the
characterisations' worker pools (a load of up to 27 on eight cores). One spe detector deck took
19.2 s of CPU alone, 24.0 s with eight copies at once and 31.1 s with twenty, on eight cores
already carrying a load of about two. Each bench now runs at most two ngspice runs at once. A
sign-off run on six of the eight cores (the release try on commit 65f78ba, with other runs
sharing the machine) took 59.5 minutes, so the run keeps every core. The CI run on commit 693b6d3,
alone on the machine, took 230 CPU minutes, still over the 200.

**Most of the simulated time was spent where no figure looks.** Run with `signoff sim`
side by side with the unchanged bench (commit 2838f06), the benches gave the same figures for less
CPU once each run ended where its last read edge had passed:

| Bench | Change | CPU before and after | Figures |
|---|---|---|---|
| line deck | ends once tap 16's timed edge is in (a stop armed only after tap 16 has fallen, so it cannot fire on the edge launched at 0.5 ns), long steps while the line is quiet | 257 to 191 s (typical), 242 to 177 s (fast) | within 0.03 ps |
| reset deck | trtol 1 only from 200 to 206 ns | 142 to 69 s (typical), 192 to 114 s (fast) | park delay unchanged |
| lock pattern deck | scan and search runs pause at tap 16's edge, first search step along the guess's own slope | 418 to 344 s (typical), 602 to 585 s (fast) | margins within 0.7 ps |
| characterisation | stop probes paced by tap 16, line, lag and park runs end after their last read edge | 7.86 to 7.24 CPU min (typical), 12.06 to 11.29 (fast) | parameter file the same byte for byte |
| loop | settling run 60 cycles (step compared over 48 to 59), check run ends after its last corrected cycle | 710 to 623 s (typical), 834 to 729 s (fast) | the same, beta ratio within 0.005 |
| spe | one ngspice process per circuit, only the read vectors kept, a coarse window sweep with fine ones around each threshold | 17% less over five runs | the same bit for bit |

**ngspice tightens trtol to 1 in any circuit with XSPICE devices.** The reset deck's park delay
moved by 8 ps with trtol 7 all through, so it keeps 1 around reset only. In the loop's settling
run trtol 7 took lock_err from 3.03 to 4.65 ps and agree_pct from 0.82 to 3.55, so that run
keeps 1.

**A stop at a given time changes the rest of the run.** `stop when time = X` adds a time point
even where X is a corner of a PWL source, and at fast a characterisation line run diverged from
there on (band 1's fall table moved 0.54%). A stop on a node's voltage leaves every earlier time
point as it was, so the runs above end or pause on tap 16's edges.

**alter read some numbers one bit away from the netlist reader.** The spe bench's shared ngspice
process gives each run its source values by alter, and 1.014728 came out one bit off, which
moved the zero by 0.06 to 0.08 ps (typical, 125 and 140 MHz). The bench hands alter the reader's
own product of the digits and a power of ten. The zero moves by up to 0.6 ps with any change of a
detector run's numerics (10 uV more on vline moved it from 5.19 to 4.56 ps), so a change there is
compared bit for bit.

**Not taken, because figures moved.** Pacing every timed level of the characterisation's line
runs (the fall at Vlo moved 0.5% at fast, the tables below Vlo up to 2.1%); the lag steps paced
(bias_tau 0.667 to 0.576 ns); device bypass (tap 16 edges up to 33 ps in the check run); the
combiner cut to its latches' first inverters in the lock pattern deck (fast margins 3.0 and
3.3 ps); source stepping for the lock pattern deck's operating points (erratic lock points at
fast); a 20 ps step for the check run (22% fewer time points but more rejected steps, no CPU
saved); the settling run without tapsamp (agree_pct 0.82 to 0.67); a 200 ps step for the spe band
runs (band choice changed at typical). A nodeset for the combiner's latches in the lock pattern
deck saved 3.6% at fast and moved the window thresholds by 20 uV, so it was dropped.

**Simulations crowding the cores.** Run together on this machine, eight copies of one spe
detector deck took 9% more CPU time each than six, twelve 19% and sixteen 33%. The same deck
took 18.5 s and, an hour later, 25.6 s with six copies, so the machine's own speed moves too. The
command benches now share a cap of seven ngspice runs on eight cores (lock files under the build
folder, set by the Makefile), and the drawn line's configuration runs one bench at a time.

**The lane duty bench added about 45 CPU minutes.** Its twelve runs at 10 ps brought the CI run on
commit 650e6ff to 137.5 CPU minutes. Its lock point's search and judged runs now take a 20 ps
maximum step, 37% less CPU at ss, -40 C, 1.71 V, with the duty within 0.14% over the twelve
crossings; the CI run on commit 53749c7 took 130 CPU minutes, about 29 of them the lane duty
bench's.

**The jitter bench lost its band search when the spe bench's runs moved into shared sessions.**
It imports the spe bench's band choice, which now takes a session of the band circuit, and still
handed it its setting, so the CI run on commit 3343738 failed random_jitter with an
AttributeError. It now opens its own band session; `signoff sim` at slow read 2.815 ps again.
