# Real-number model

The model is event-driven SystemVerilog with `real` values, one block a file, and it runs in
Icarus Verilog 13 (`iverilog -g2012`) together with the controller RTL. Every block takes its
figures from a parameter file that `bench/model.py` measures at the corner, so the model holds no
fitted constant of its own. The equations live in `fairtap_model_pkg.sv`: the per-cycle loop gain
beta = Kd·Icp/Cf, with Kd = −dD/dv from the rise table and Icp the mean of the up and down
currents, and the bandwidth f_bw = f_ref·ln(1/(1 − beta))/(2π).

| File | Block |
|---|---|
| `fairtap_model_pkg.sv` | Parameter reader, table lookup and the loop equations |
| `fairtap_line.sv` | refbuf output to tap 17, with the bias lag |
| `fairtap_detector.sv` | TSPC detector armed on tap 8, reset pulse and offset |
| `fairtap_pump.sv` | Up and down currents, leakage, Cf and park |
| `fairtap_combiner.sv` | Four pulse-set, pulse-reset latches |
| `fairtap_clkdiv.sv`, `fairtap_tapsamp.sv`, `fairtap_vwin.sv` | clk_half, the five tap samples, the window comparator |
| `fairtap_model.sv` | Top level, with the pins of the `fairtap` subcircuit less the spine |
| `fairtap_reference.sv`, `fairtap_monitor.sv`, `fairtap_harness.sv` | Testbench parts: reference source, edge records, model with controller |
| `fairtap_model_tb.sv` | The runs below |

`sources.f` lists the files in compile order, with paths from the project root.

## How the blocks work

An edge of ref_sq enters stage 0, and each of the eighteen stages takes D/16, where D is the
band's rise or fall delay interpolated linearly in the grid (held at the end values outside it).
Each stage reads the line's effective control as the edge enters it, and the effective control
follows vctrl through a first-order lag of bias_tau. With vctrl steady this gives tap k at
(k + 1)·D/16 after the ref_sq edge. We read the control per stage rather than once per edge
because a correction from the detector lands just after tap 0 and reaches the edge already in the
line, as it does in silicon. Reading it once at launch would delay every correction by a whole
cycle. On the nominal parameters a line built that way decayed by 0.22 a cycle against the
equation's 0.17, with a second-order response, where the present line fits 0.177. An edge that
enters a stage below vstop dies there, so a reference dropout with dn held stalls the line.

vctrl is integrated in pieces of at most 10 ps while a current flows (Heun's method), and every
piece is published with its slope, so the line's lag and the window comparator see a
piecewise-linear vctrl. Pulse edges always end a piece, so every pulse charges for its whole
width.

The pump tables hold the current that a longer pulse adds, which `bench/model.py` measures as
the extra charge of a long pulse over a short one, and pfd_offset is where the net charge of the
real detector and pump crosses zero. So the model delays one of the compared edges by pfd_offset,
and while up and dn are both on their charges cancel. A phase error e beyond pfd_offset then
moves vctrl by Iup·(e − pfd_offset)/Cf, and one below it by Idn·(e − pfd_offset)/Cf. A positive
pfd_offset locks with tap 16 late. Where the up and down tables differ, the decay of a late
tap 16 follows Iup and that of an early one Idn, while the bandwidth equation takes their mean.

## Parameter file

Plain text, one parameter a line as `name value ...`, SI units, with `#` starting a comment
line. The reader stops the run on a missing or repeated name, an unknown name, a wrong count of
values, a word that is not one number, a grid that does not ascend or starts below vstop, and a
table value that is not positive. A band's two line tables may be left out together, as the loop
bench does for bands above the one it locks in, and a run that then needs that band's line stops
with an error. `tests/cases/model_typical.params` is a nominal set typed from the datasheet.

| Name | Values | Meaning |
|---|---|---|
| corner | 1 word | Corner name, for the log |
| vdd | 1 | Supply (V) |
| vlo, vguard, vhi | 1 each | vlow below vlo, vguard below vguard, vhigh above vhi (V) |
| grid | N, 6 to 40 | vctrl points (V), ascending, the first at or above vstop |
| line_rise_b0 … line_rise_b3 | N each | Tap 0 to tap 16 delay of a rising edge (s) |
| line_fall_b0 … line_fall_b3 | N each | The same for a falling edge (s) |
| vstop | 1 | Below this the line passes no edge (V) |
| refbuf_rise, refbuf_fall | 1 each | ref_in to ref_sq delay (s) |
| icp_up_b0 … icp_up_b3, icp_dn_b0 … icp_dn_b3 | N each | Pump currents (A) |
| cf | 1 | Capacitance on vctrl (F) |
| leak | 1 | Net current into vctrl with the pump idle and park off (A) |
| park_tau | 1 | Time constant of vctrl towards VDD with park asserted (s) |
| bias_tau | 1 | Lag from vctrl to the line's effective control (s), 0 for none |
| pfd_reset | 1 | Width of the up and down pulses at zero phase error (s) |
| pfd_offset | 1 | Phase error at which the net pump charge is zero (s) |
| comb_set, comb_reset | 1 each | Set and reset tap to phase edge (s) |
| clkdiv_delay | 1 | ref_sq to clk_half (s) |

## Runs

Every run takes `+params=FILE`, `+fref_mhz` (125) and `+duty_pct` (50), and stops with a
non-zero exit when it cannot complete.

| Run | What it does | Prints |
|---|---|---|
| `+run=bandwidth` | beta and f_bw for every band at vlo and vhi, at 110, 125 and 140 MHz, from the equations | a line per point, `beta_min`, `beta_max`, `bw_mhz` twice (lowest, highest) |
| `+run=coldstart` | vctrl at 0 V, reset held 32 reference cycles, then automatic mode through the register port | `coldstart_us` from reset release to lock, with its band and vctrl; fails on cal_fail or no lock within 4096 reference cycles |
| `+run=step +band=B +vctrl=V` | manual mode in band B, armed at the first clk_half edge, vctrl starting P/Kd below the lock point V so that tap 16 starts P late (`+preset_ps`, 100), with the reference later by `+step_ps` (100) from `+step_cycle` (48) to `+cycles` (72) | `error_ps CYCLE VALUE` for cycles 1 to 72, `beta_fit` |
| `+run=assertions` | from park with a 2 µs reference dropout, then manual starts at 1.9, 2.1, 2.9 and 3.1 periods followed by automatic mode | `assert_checks`, `assert_failures` |

The reference of the step run starts high and falls at 1 ns, as in the transistor loop bench.
The error of cycle k is tap 16 of cycle k − 1 against tap 0 of cycle k, positive when tap 16 is
late. The cycle of the step reads the step itself, because the line follows the later reference
edge at once, and the loop's own correction decays from the next cycle. So `beta_fit` is fitted
over the twelve cycles after the step cycle, from the mean of the eight cycles before it, while
they stay at least 1 ps from it.

The assertions are judged at every reference edge while lock is asserted. Lock may only rise in a
cycle whose tap 16 is within T/16 (one stage) of the reference, and lock held for 16 reference
cycles with tap 16 beyond T/16, or with the line beyond 1.5 periods, counts as a failure. The 16
cycles cover the controller's loss-of-lock delay (two synchroniser and four unlock cycles of
clk_half). Each scenario must also reach lock in automatic mode, so a loop that never locks fails
instead of passing unchecked. Arming on tap 8 takes a manual start below two periods to one
period, and a start between two and four periods to three, where the tap 4 sample must hold lock
off.
