Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each
finding below was shown with a concrete failing case and the plan was changed.
A second set of cases came from a later reading of the plan and the specification
(S1 to S5). "Covered by" names the test or run that shows the finding fixed, or the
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
     - ``spe`` bench at all three corners (lock voltage and gain at 110, 125 and
       140 MHz); the ``loop_bandwidth`` row once the model exists.
   * - R2
     - Manual mode, tap 16 preset 200 ps late: arming on tap 16 pairs it with the
       wrong reference edge and the loop runs towards two periods.
     - serious
     - An arming flip-flop clocked by tap 8 releases both detector flip-flops
       together.
     - ``loop`` bench, which starts with tap 16 late by about 100 ps in manual mode
       and prints ``preset_err_ps``; model starts at two and three periods later.
   * - R3
     - Manual arm between two and three periods settles at 3T, where s6, s10, s15
       and s17 read as at true lock.
     - serious
     - Tap 4 is sampled too, and lock needs s4 = 0.
     - Lock detection is not built yet; a logic-bench case with the model held at
       3T will cover it.
   * - R4
     - The detector put about 4.4 fF on tap 16 only, lengthening stage 16 by about
       73 ps and the phase 3 to phase 0 spacing by about 69 ps.
     - serious
     - Every tap carries the same two buffers (tapbuf, pfdbuf) and the same
       combiner load; the detector reads pfdbuf0 and pfdbuf16.
     - ``line`` bench figure ``stage_spread_ps`` with every tap equally loaded;
       ``loop`` bench ``spacing_err_ps``.
   * - R5
     - Reference stops for 100 ns: vctrl falls, stage 0 stops, a clk_half taken from
       tap 0 stops, and park is never raised.
     - serious
     - clk_half divides the squared reference, and reset raises park and clears
       arm asynchronously.
     - ``tests/logic`` reset test (park high and arm low during reset with no
       clock edge), run as the sign-off bench ``logic`` for the row
       logic_reset_unknowns, and ``bench/reset_park.sp`` (clk_half keeps running
       from the reference with vctrl at 0 V, park rises without a clock edge),
       whose goals ``signoff run`` leaves unmeasured (listed as the tool's) and
       ``tests/reset_bench.py`` holds.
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
   * - R8
     - A fixed-inverter reset delay sized for the fast corner is about 265 ps at the
       slow corner, so the pump term grows to 8 ps and the static phase error to
       18 ps.
     - serious
     - Reset delay of starved inverters on vctrl and vbp, so the pulse tracks the
       stage delay.
     - ``spe`` bench, 12 mismatch samples at each of the three corners.
   * - R9
     - Beta bounds were a union: 0.07 at 110 MHz is 1.27 MHz.
     - minor
     - Beta between 0.082 and 0.302.
     - ``loop_bandwidth`` row (model, not built yet).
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
     - Logic-bench case at 150 MHz (not built yet).
   * - S1
     - Start in lock with beta = 0.16 and step the reference by 100 ps: from the
       second compared cycle only the loop's own correction remains, so a model with
       a dead pump differs by 16% and one at half the gain by 18%, and both pass the
       20% agreement row.
     - serious
     - Held for the plan. The loop bench prints the transistor loop's ``beta``,
       fitted to the decay of the preset error; the model must be compared with it
       within 20% as well as on the step.
     - ``loop`` bench ``beta`` now; the comparison comes with the model (listed).
   * - S2
     - The band search keeps the first band where vlow stays low, and the same vlow
       drops lock. A loop locked 3 mV above Vlo loses lock when the supply falls
       5% or the die cools by 10 C.
     - serious
     - Held for the plan. The search must use thresholds inside Vlo and Vhi with a
       guard for drift after lock, and the band overlap must cover the guard.
     - The band search (not built yet, listed with this rule).
   * - S3
     - The static phase error bench swept an offset at the detector inputs, so
       mismatch of pfdbuf0 and pfdbuf16 (about 8 ps for 30 mV at the taps' slope)
       never entered the row.
     - serious
     - Held for the plan. The ``spe`` bench runs the real line, so the detector sees
       tap 0 and tap 16 through both pfdbuf buffers with starved edges, and the
       offset is measured at the taps. Its mismatch run shows the minimum buffers
       too small (67 ps of skew in one sample), so the row stays open.
     - ``spe`` bench, 12 samples at each corner (listed as not met).
   * - S4
     - A 4 fF routing load on one tap moves its stage by tens of picoseconds, but
       the quad and loop benches would still run the schematic line.
     - serious
     - Held for the plan. Once the line is drawn, the quad and loop benches must use
       its extracted netlist, fail without it, and label their figures extracted.
     - The layout (not built yet, listed with this rule).
   * - S5
     - Lock detection needs tap 10 high for 6/16 of a period; with rising and
       falling stage delays that differ, the pulse shrinks along the line and s10
       reads 0 at lock.
     - serious
     - Held, and the first-cut line showed it: rising delay 30% longer than
       falling. The PMOS starve devices were trimmed so that rise and fall agree
       within 1% in band 0 and 7% in bands 1 to 3. The remaining 7% is still too
       much for 40% reference duty, so a transistor check of the five tapsamp
       outputs on the real line at 40% and 60% duty, and separate rising and
       falling delays in the model, come with lock detection.
     - ``tapsamp`` bench (pattern at 40% and 60% duty from ideal taps); the rest is
       listed with lock detection and the model.
