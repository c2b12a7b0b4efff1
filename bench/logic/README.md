# Logic bench

The logic bench closes the controller's loops around the real-number model in Icarus. The
controller RTL drives band, park and arm of the model, and reads back clk_half, the window
comparator and the five tap samples, as it does on silicon. Every case starts from a reset
and checks its own results, and the bench prints a pass or fail line per case, then `failures`
(failed checks) and `cases` (cases run).

`bash bench/logic/run.sh` runs the controller's own Icarus tests (`tests/logic/run.sh`, which
prints `reset_unknowns`), then this bench on the nominal parameters
`tests/cases/model_typical.params`, and finally checks that the model refuses a parameter file
with a missing entry, a short table or a garbled number. It exits non-zero if any part fails to
run. A parameter file given as its argument replaces the nominal one, for example the file that
`bench/model.py` writes at a corner.

The expected band is computed from the parameters: the search must settle in the first band whose
lock point lies between the guard and Vhi. The references outside the bands are also set from the
parameters, so the cases keep their meaning at any corner.

| Case | Start | Checks |
|---|---|---|
| cold_start_110_mhz, _125_, _140_ | parked line, automatic mode | lock within 4096 reference cycles, expected band, no cal_fail, lock held 256 cycles, STATUS |
| reference_below_bands | 0.85 of the slowest reference band 3 reaches at Vlo | cal_fail in band 3, never lock, line parked, STATUS |
| reference_10_mhz | 10 MHz | as above, and the case fails if 10 MHz is within band 3's reach |
| reference_above_band_0 | 1.15 of the fastest reference band 0 reaches at Vhi (design review R12) | cal_fail in band 0 from a persistent vhigh, never lock |
| reference_dropout | locked at 125 MHz, reference stopped for 2 µs | vlow during the dropout, lock dropped within 64 cycles of the return, lol_sticky set, relock with auto_relock, restart clears lol_sticky |
| three_periods_manual | manual mode with the line at 2.5 periods (R3) | the line settles at three periods within T/16 and lock is never asserted |
| power_up_0v | vctrl at 0 V, reference absent in reset (R5) | park with no clock edge, vctrl above Vhi after 300 ns, then lock in the expected band |
| manual_mode | manual band, from park | band, park and arm at once, STATUS state 3, lock |
| registers | after reset | ID, LOCKCFG and CTRL reset values, LOCKCFG write, ID read-only, restart clears itself |

The nominal parameters are the model bench's at typical on the extracted line (`make
model-params`). With them the cold start at 110 MHz passes over band 0, whose lock point lies under
the guard, and locks in band 1, while those at 125 and 140 MHz lock in band 0 at 0.96 and 0.99 V.
The slow references step through every band.
