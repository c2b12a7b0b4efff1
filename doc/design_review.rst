Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each
finding below was shown with a concrete failing case and the plan was changed.
A second set of cases came from a later reading of the plan and the specification
(S1 to S5), a third from the review of the first closed loop on transistors (L1 to
L6), a fourth from the review of the drawn line (D1 to D8), M1 from a mismatch run of the band search, M2 from the lane duty at a cold crossing, and M3 from the datasheet's lock statements. "Covered by" names the test or run that shows the finding fixed, or the
part that will carry it where that part is not built yet (listed in
``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Fast corner, band 0, fixed 30 uA pump, 8 pF: beta 0.40 at the bottom of the
       window (10.2 MHz) and 0.058 at the top (1.35 MHz). With a fixed pump current
       beta moves as 1/Vov cubed across the window.
     - serious
     - Pump current mirrored from the line's starve current (istarve) with a
       band-scaled ratio, so beta moves as 1/Vov. Window Vthn + 0.25 V to
       Vthn + 0.55 V, made inside vwin.
     - ``loop_bandwidth`` row (``model`` bench, every band, both window ends, 110,
       125 and 140 MHz, every corner). It missed at Vhi at typical and slow with
       the 7.8 pF filter, which is now about 5 pF. Once the model took the gain at
       Vlo on the table's inner side (a centred step off the table's end had read
       half the slope), it misses again: 1.33 MHz at slow and 13.5 MHz at fast on
       the drawn line (CI run on commit 55098fe), beta spreading 4.8 times across
       the window at fast. Listed, with no attempt recorded yet.
   * - R2
     - Manual mode, tap 16 preset 200 ps late: arming on tap 16 pairs it with the
       wrong reference edge and the loop runs towards two periods.
     - serious
     - An arming flip-flop clocked by tap 8 releases both detector flip-flops
       together.
     - ``loop`` bench, which starts with tap 16 late by about 100 ps in manual mode
       and prints ``preset_err_ps``; the ``model`` bench's assertion run, which
       starts the model at two and three periods (row model_assertions).
   * - R3
     - Manual arm between two and three periods settles at 3T, where s6, s10, s15
       and s17 read as at true lock.
     - serious
     - Tap 4 is sampled too, and lock needs s4 = 0 (the middle taps are now 5 and
       11, see S5).
     - Logic-bench case ``three_periods_manual`` (row logic_bench_failures), the
       model's false-lock assertions (row model_assertions), and the planted fault
       ``lock_pattern_without_s4``, which the logic bench catches.
   * - R4
     - The detector put about 4.4 fF on tap 16 only, lengthening stage 16 by about
       73 ps and the phase 3 to phase 0 spacing by about 69 ps.
     - serious
     - Every tap carries the same two buffers (tapbuf, pfdbuf) and the same
       combiner load; the detector reads pfdbuf0 and pfdbuf16.
     - ``line`` bench figure ``stage_spread_ps`` with every tap equally loaded and
       every stage drawn alike; ``loop`` bench ``spacing_err_ps``; ``quad`` bench
       ``spacing_err_ps`` under mismatch (row quadrature_spacing).
   * - R5
     - Reference stops for 100 ns: vctrl falls, stage 0 stops, a clk_half taken from
       tap 0 stops, and park is never raised.
     - serious
     - clk_half divides the squared reference, and reset raises park and clears
       arm asynchronously.
     - ``tests/logic`` reset test (row logic_reset_unknowns); the ``reset`` bench
       (rows reset_park_delay, reset_edges_before_park, reset_clk_half_running,
       reset_dead_line and reset_park_vctrl); logic-bench cases
       ``reference_dropout``, ``reference_10_mhz`` and ``power_up_0v``.
   * - R6
     - Step at cycle 48 with lock judged over cycles 64 to 71: at beta 0.077 the step
       leaves 25.6 ps at cycle 65.
     - serious
     - Preset 100 ps error, lock judged over cycles 40 to 47, step at cycle 48.
     - ``loop`` bench windows (``lock_err_ps`` over cycles 40 to 47).
   * - R7
     - Three corners and six mismatch samples of the full loop do not fit a
       30-minute CI run.
     - serious
     - Mismatch spacing on a lighter quad bench; full loop at the three corners;
       each bench's time measured.
     - CPU time of each bench from the CI run, in the datasheet's run-time table:
       loop 24 to 33 CPU minutes a corner, spe 4 to 7 minutes a run, a whole CI
       run 61 minutes on eight cores (the next CI run, with loop runs starting
       late under load: loop 37 to 48, spe 7 to 11, 89 minutes). The loop passes 30 minutes at the slow and
       fast corners, so the specification's split is planned with the model (listed).
       The quad bench runs six samples at typical, 3.1 to 3.8 CPU minutes each, in one
       ngspice run a sample. With the drawn line the whole CI run took 50.1 minutes and
       297 CPU minutes (commit 55098fe), over its budget, and the typical whole loop
       30.8 minutes (listed).
   * - R8
     - A fixed-inverter reset delay sized for the fast corner is about 265 ps at the
       slow corner, so the pump term grows to 8 ps and the static phase error to
       18 ps.
     - serious
     - Reset delay of starved inverters on vctrl and vbp, so the pulse tracks the
       stage delay. The pulse multiplies any mismatch of the pump's up and down
       current in a short pulse, so the detector's clear was made faster: 208, 266
       and 164 ps at typical, slow and fast (CI run on commit 614d51f, model
       bench).
     - ``spe`` bench, 12 mismatch samples at each of the three corners.
   * - R9
     - Beta bounds were a union: 0.07 at 110 MHz is 1.27 MHz.
     - minor
     - Beta between 0.082 and 0.302.
     - ``loop_bandwidth`` row (``model`` bench).
   * - R10
     - The duty budget left out phase 2's wrap through the next reference edge.
     - minor
     - 7.5 ps of the duty budget for it; duty judged over all four output cycles.
     - ``loop`` bench ``duty_pct`` over every lane tap and all four output cycles.
   * - R11
     - Slow corner at 1.71 V: an NMOS pair needs vctrl above 0.73 V and a PMOS pair
       below 0.96 V, while the window is 0.6 to 1.26 V.
     - minor
     - Complementary or low-threshold input pair in the pump's replica amplifier.
     - ``spe`` bench at the lock points of 110, 125 and 140 MHz at every corner.
   * - R12
     - About 150 MHz at the slow corner: lock above Vhi, vhigh drops lock, and
       auto-relock repeats without cal_fail.
     - minor
     - Lock only while vlow and vhigh are low; vhigh persisting in band 0 sets
       cal_fail.
     - Logic-bench case ``reference_above_band_0``, 1.15 times band 0's reach at
       Vhi (cal_fail, never lock).
   * - S1
     - Start in lock with beta = 0.16 and step the reference by 100 ps: from the
       second compared cycle only the loop's own correction remains, so a model with
       a dead pump differs by 16% and one at half the gain by 18%, and both pass the
       20% agreement row.
     - serious
     - Held for the plan. The loop bench prints the transistor loop's ``beta``,
       fitted to the decay of the preset error; the model must be compared with it
       within 20% as well as on the step.
     - Row loop_beta_ratio (model over transistors, 0.8 to 1.2, each fitted to the
       response to the 100 ps step), beside model_agreement.
   * - S2
     - The band search keeps the first band where vlow stays low, and the same vlow
       drops lock. A loop locked 3 mV above Vlo loses lock when the supply falls
       5% or the die cools by 10 C.
     - serious
     - Held for the plan. The search must use thresholds inside Vlo and Vhi with a
       guard for drift after lock, and the band overlap must cover the guard.
     - vwin's third comparator (vguard, Vlo plus 36 to 45 mV with nominal devices, about
       twice the worst drift measured for a 5% supply step and 50 C); the controller rejects
       a band that locks with vguard high; rows band_guard_overlap and
       band_search_slowest_delay (``line`` bench); the planted fault
       ``vwin_guard_resistors_swapped`` (row cold_start).
   * - S3
     - The static phase error bench swept an offset at the detector inputs, so
       mismatch of pfdbuf0 and pfdbuf16 (about 8 ps for 30 mV at the taps' slope)
       never entered the row.
     - serious
     - Held for the plan. The ``spe`` bench runs the real line, so the detector sees
       tap 0 and tap 16 through both pfdbuf buffers with starved edges, and the
       offset is measured at the taps. The minimum buffers gave about 28 ps rms of
       skew, so both tap buffers now have four times wider first inverters at
       l = 0.3 (2.2 ps rms each). The bench now runs the detector path alone, tap 0
       and tap 16 from real starved stages through their own buffers; since the line
       is drawn, those stages are the drawn stage cell's own extraction.
     - ``spe`` bench, 12 samples at each corner. Still over 15 ps after four
       recorded attempts (15.6, 17.0 and 16.6 ps in the CI run on commit 614d51f,
       listed with the best figure).
   * - S4
     - A 4 fF routing load on one tap moves its stage by tens of picoseconds, but
       the quad and loop benches would still run the schematic line.
     - serious
     - Held for the plan. The line is drawn, and every bench that uses it (line,
       spe, model, loop, quad, lockpat, reset) simulates its extraction, which
       carries about 7.6 fF of wiring on each mid node and 6.8 fF on each tap.
     - Rows quad_line_extracted, spe_line_extracted, model_line_extracted and
       loop_line_extracted: each command bench prints 1 only when the netlist it
       was given holds the flat extraction, so a schematic line fails them; the
       deck benches take the extraction from the layout key, which fails the run if
       the layout is missing.
   * - S5
     - Lock detection needs tap 10 high for 6/16 of a period; with rising and
       falling stage delays that differ, the pulse shrinks along the line and s10
       reads 0 at lock.
     - serious
     - Held, and the first-cut line showed it: rising delay 30% longer than
       falling. The PMOS starve devices were trimmed so that rise and fall agree
       within 1% in band 0 and 7% in bands 1 to 3. The remaining 7% is still too
       much for 40% reference duty: on the real line tap 10 fell only 16 ps after
       tap 0 at the slow corner. tapsamp now reads taps 5 and 11 in place of 6 and
       10, and the model keeps rising and falling delays per band.
     - Rows lock_pattern and lock_pattern_margin (``lockpat`` bench: the real line
       at its 125 MHz lock point, 40% and 60% duty, every corner, at least 150 ps);
       row tapsamp_pattern (``tapsamp`` bench from ideal taps), which the planted
       fault ``tapsamp_s17_from_tap15`` fails.
   * - L1
     - ``make loop`` on a fresh clone: the run folder went to ngspice as a relative
       path, so ngspice looked for ``build/loop/typical/loop_window.sp`` inside
       ``build/loop/typical``.
     - serious
     - Run folders are made absolute before any deck is written.
     - ``tests/test_bench_setting.py`` runs a deck from a relative folder (it fails
       on the old code).
   * - L2
     - The detector's starved reset inverters hung on the line's vbp and kicked it
       every cycle.
     - minor
     - The reset delay has its own bias branch inside pfd, a copy of the vbias
       replica.
     - ``lag`` bench figure ``armed_idle_ps``: the line's delay with the detector
       armed against idle differs by 0.002 to 0.006 ps (run with ``make lag``, not
       in the sign-off run, figures in the datasheet).
   * - L3
     - After a 100 ps reference step vctrl fell 0.52 mV in the step cycle, a
       13.8 ps correction, yet tap 16's error read +8.3, +11.1, +10.2 and
       +7.6 ps: the line followed vctrl about a period late.
     - serious
     - Not removed. vbp settles in C·Vov/(2I), 2.6 ns with the committed line,
       and the pump pulse comes 0.25 to 0.6 ns after tap 0 launches, so the first
       edge sees 84 to 86% of a vctrl step at typical and slow. A faster mirror
       does not fit the 0.1 mW of vbias. The model carries the lag as a measured
       time constant, and its stages read the control as the edge reaches them.
     - Rows model_agreement and loop_beta_ratio (model against transistors on the
       step, cycle by cycle); ``lag`` bench (``make lag``).
   * - L4
     - At lock tap 16's error alternated between -1.9 and -1.2 ps on even and odd
       cycles, a spur at half the reference.
     - minor
     - clkdiv's TSPC clock gates loaded ref_sq differently on alternate edges. Two
       inverters inside clkdiv now drive its clock.
     - ``spur`` bench: even-odd difference below 11 fs on tap 0 and tap 16 at every
       corner (``make spur``, figures in the datasheet).
   * - L5
     - The reset bench's bounds stood as goals, which ``signoff run`` never
       measured, with a stand-in test.
     - minor
     - The bounds are rows of the project's own, which makes the run include the
       bench. The stand-in test is removed.
     - Rows reset_park_delay, reset_edges_before_park, reset_clk_half_running,
       reset_dead_line and reset_park_vctrl.
   * - L6
     - CI took 61 and 89 minutes on eight cores (294 and 425 CPU minutes), half of
       it in the spe bench, and the loop bench characterised the line for 14 CPU
       minutes before it started.
     - serious
     - The spe bench runs the detector path alone (2.0 to 4.3 CPU minutes a run
       against 4 to 11), the loop takes its lock point from the model's
       characterisation, and slow and fast use the specification's split. The lag
       and spur benches stay out of the sign-off run.
     - The CPU time of each bench, in the datasheet. The CI run on commit 68726bf
       took 35.4 minutes and 196 CPU minutes (from 53.1 and 295 on commit 614d51f,
       and 74.6 and 361 before), inside the budget: idle outputs loaded so that
       Newton converges at -40 C, a reduced fitted line for the split at 20 ps, the
       loop bench measuring only the bands it locks in and starting its whole loop
       early, the other benches yielding to that loop, and three spe offsets.
   * - D1
     - ``signoff run signoff/vcdl.toml`` refused the drawn line's only row with "vbias,
       vwin has no layout yet", because the configuration listed the two schematic
       neighbours of its bench as cells.
     - serious
     - Only the drawn cells (vcdl and its stage) are listed. The row's own deck,
       ``bench/line_fastest.sp``, runs band 0 at Vhi alone and includes the vbias and
       vwin schematics itself. The stage cell is now checked by DRC and LVS as well.
     - ``signoff run signoff/vcdl.toml``: SIGNOFF PASS, 4.78, 6.20 and 3.64 ns on the
       extraction at typical, slow and fast, 1.9 CPU minutes for the whole
       configuration against 4.7 at typical alone for the twelve transients it had run.
   * - D2
     - With nothing else changed, the static phase error moved by up to 2 ps between
       two CI runs (worst typical sample 14.8 and 15.002 ps), because Magic wrote the
       extraction's coupling capacitors in a new order each run and ngspice numbers
       nodes in reading order.
     - serious
     - ``layout/vcdl_extract.tcl`` writes every element sorted and renumbered, and
       stops on any line of Magic's output that it cannot place.
     - ``tests/test_layout_repeat.py`` builds the layout from source twice and compares
       the two extractions byte for byte. LVS of the sorted netlists in ``signoff run
       signoff/vcdl.toml`` shows the circuit unchanged.
   * - D3
     - ``make loop`` from a fresh clone simulated the bare schematic line
       (``line_extracted = 0``), whose band 0 runs 6.73 to 3.13 ns at typical against
       9.66 to 4.40 ns on the extraction, and locked 125 MHz in band 2 where the sign-off
       run locks in band 0.
     - serious
     - ``make loop`` and ``make loop-whole`` draw and extract the line first, and outside
       signoff the bench takes the extractions named in ``signoff/fairtap.toml``. It
       stops when one is missing or is not an extraction.
     - ``tests/test_loop_netlist.py``, which runs the command's netlist selection in a
       fresh clone, with and without the extraction. From a fresh clone ``make loop``
       printed ``line_extracted = 1``.
   * - D4
     - The logic bench ran on a parameter file typed from the first loop's datasheet,
       68 mV off in the window, 10 mV in the guard and 35% in the line's delays against
       the drawn line at typical.
     - serious
     - ``tests/cases/model_typical.params`` is the model bench's own file at typical,
       written by ``make model-params``, whose first line names the target and commit.
       The model bench prints how far the committed file lies from its fresh parameters.
       On the new file the case ``three_periods_manual`` fails, because band 3 no longer
       reaches three periods of 125 MHz above vstop. It stays in as a listed miss.
     - Rows model_params_window, model_params_guard and model_params_delay (typical),
       ``tests/test_params_staleness.py``, and row logic_listed_misses, which stays open
       while the listed miss stands.
   * - D5
     - vbias and cpump explained their sizes against the first cut's starve widths, and
       cpump claimed pump units within 5% of the inverse band delays, where the extracted
       line gives 1 : 0.78 : 0.65 : 0.56 against the units' 1 : 0.69 : 0.48 : 0.41.
     - minor
     - The comments of vbias, cpump, pfd and the line stage now give the present sizes
       and say where a ratio no longer holds. No size changed. The refit belongs to the
       loop gain work (row loop_bandwidth).
     - The model bench at typical (``make model-params``) and a DC operating point of
       vbias against one stage's starve devices.
   * - D6
     - Every loop run started from the model's lock point, 100 ps late, but the
       transistors' first error read 121 ps from that command at typical and about
       390 ps at fast. After the DC start band0 rises, and 26 fF of the drawn line's
       wiring couples it into vctrl (12.7 mV at fast, about 490 ps of delay). At typical
       the floating band plates began to swing and added 2.3 mV. The line also crept over
       its first cycles, and the line tables, run at 80 ps steps, read the delay 15 to
       38 ps long at lock. The fast corner's duty and spacing came from these unsettled
       cycles.
     - serious
     - The check run holds vctrl through a conductance at the model's lock point,
       measures cycle 3's error, moves the hold to the transistors' own lock point and
       releases it. Four free cycles in lock give power, duty and spacing, then the hold
       sets tap 16 100 ps late for one cycle and the correction is judged over six free
       cycles. The model's own lock point error is printed as
       ``check_lock_point_err_ps`` and stays listed.
     - Row loop_check_start (each release's first error within 25 ps of the error it
       was held for, every corner), ``tests/test_check_hold.py`` and
       ``tests/test_loop_meas.py``.
   * - D7
     - The whole ``.ci/run`` took 50.1 minutes and 297 CPU minutes on eight cores against
       45 and 200, with the typical whole loop (30.8 CPU minutes on one core) setting the
       wall time.
     - serious
     - With D6 in place the check run prints power, duty and spacing in lock, so typical
       takes the split as slow and fast do. ``make loop-whole`` keeps the whole loop at
       any corner. The drawn line's configuration runs its one transient (D1). A 20 ps
       step for the whole loop, one ngspice process per spe circuit and a shorter line
       settle in the characterisation were tried and not adopted (``doc/failures.md``).
       One characterisation read by both the model and the loop bench is ruled out,
       because benches share no results and write no cache.
     - The CI run on commit f710d50 took 40.2 minutes and 256 CPU minutes (from 50.1 and
       297), within the 45 minutes but not the 200 CPU minutes. The CPU of each bench is in
       the datasheet's run-time table, and the item ci_budget in ``signoff/pending`` stays
       open with three recorded attempts. The CI run on commit 3dfc88b gave the same figures in
       44.7 minutes (other runs sharing the machine) and 241 CPU minutes, spe taking 57.4 of them
       where it had taken 69.9 beside the characterisations' worker pools. The CI run on
       commit 5797c86, with the flow and jitter benches added and each bench held to two
       ngspice runs at once, took 40.1 minutes and 255 CPU minutes with other work on the
       machine, and the one on 693b6d3, alone on it, 36.4 minutes and 230 CPU minutes.
       Runs that end once their last read edge is in, shared spe sessions and a cap of
       seven ngspice runs cut each bench by 3 to 45% side by side with the same figures, but the
       CI run on commit 61597f6 still took 40.9 minutes and 235 CPU minutes, since the
       machine's speed moved by more between runs (the unchanged quad bench 16.5 and 18.6 CPU
       minutes). The item stays open.
   * - D8
     - ``make crossings`` had not run on the drawn and resized line, and on the schematic line
       the lock pattern bench gave no figures at fast transistors, -40 C, 1.89 V and RC high.
     - minor
     - Run once after D6 for the benches that use the line (line, lockpat, reset) and
       tapsamp. Every row is met at all four crossings, lockpat at fast, -40 C and RC high
       with a 322 ps margin. The line bench's early stop failed at the slow, cold crossing
       and was taken out.
     - ``make crossings`` on commit 370c8d2, recorded in the datasheet's Crossings section.
   * - M1
     - Fast corner, vwin mismatch: the guard sits up to 58 mV high, band 3 locks 110 MHz inside
       it, and the search ends in cal_fail.
     - serious
     - Larger vwin diode and comparator devices, so the guard moves 6.7 mV rms.
     - Row band_search_mismatch.
   * - M2
     - Slow transistors, -40 C, 1.71 V, RC high: the spine's repeaters shorten the high time,
       and lanes 2 and 3 read 45.4% duty.
     - serious
     - Each repeater's second stage widened for equal effort in both stages.
     - Row lane_duty_crossings.
   * - M3
     - Datasheet promised lock through all drift and after a reference stop; -40 C, 1.71 V to
       125 C, 1.89 V, or a stopped reference, drops it until a restart.
     - minor
     - States the nominal cover and the restart.
     - Datasheet text.
