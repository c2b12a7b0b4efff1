* fairtap line bench: tap 0 to tap 16 delay of every band at both window limits
.param vdd=1.8

* supplies and reference
* The reference starts high, so the band capacitors that are switched off settle before the timed rising edge.
vdd vdd 0 {vdd}
vref src 0 pulse({vdd} 0 0.5n 100p 100p 12n 160n)
rref src ref_sq 50

* band select and window level
vband0 band0 0 0
vband1 band1 0 0
vlevel level 0 0
vguardlevel guardlevel 0 0

* pause thresholds on taps 16 and 17, out of reach until each run arms them
vquietarm quietarm 0 -10
vfallarm fallarm 0 -10
vrisearm risearm 0 10
evctrl vctrl 0 vol='v(xwin.vlo_ref) + v(level)*(v(xwin.vhi_ref) - v(xwin.vlo_ref)) + v(guardlevel)*(v(xwin.vgd_ref) - v(xwin.vlo_ref))'

* cells
xbias vctrl vbp istarve vdd 0 vbias
xwin vctrl vlow vhigh vguard vdd 0 vwin
xline ref_sq vctrl vbp band0 band1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9
+ mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17
+ tapbuf0 tapbuf1 tapbuf2 tapbuf3 tapbuf4 tapbuf5 tapbuf6 tapbuf7 tapbuf8
+ tapbuf9 tapbuf10 tapbuf11 tapbuf12 tapbuf13 tapbuf14 tapbuf15 tapbuf16 tapbuf17
+ pfdbuf0 pfdbuf1 pfdbuf2 pfdbuf3 pfdbuf4 pfdbuf5 pfdbuf6 pfdbuf7 pfdbuf8
+ pfdbuf9 pfdbuf10 pfdbuf11 pfdbuf12 pfdbuf13 pfdbuf14 pfdbuf15 pfdbuf16 pfdbuf17
+ vdd 0 vcdl

* pump input
xpumpin istarve istarve 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58

* combiner stack gates, one set and one reset
.subckt stack_gates node VSS
xset VSS node VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xreset VSS node VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
.ends stack_gates

* flip-flop clock input
.subckt clock_input node VDD VSS
xn VSS node VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xp VDD node VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
.ends clock_input

* tap and mid loads
xgt0 tap0 0 stack_gates
xgt1 tap1 0 stack_gates
xgt2 tap2 0 stack_gates
xgt3 tap3 0 stack_gates
xgt4 tap4 0 stack_gates
xgt5 tap5 0 stack_gates
xgt6 tap6 0 stack_gates
xgt7 tap7 0 stack_gates
xgt8 tap8 0 stack_gates
xgt9 tap9 0 stack_gates
xgt10 tap10 0 stack_gates
xgt11 tap11 0 stack_gates
xgt12 tap12 0 stack_gates
xgt13 tap13 0 stack_gates
xgt14 tap14 0 stack_gates
xgt15 tap15 0 stack_gates
xgt16 tap16 0 stack_gates
xgt17 tap17 0 stack_gates
xgm1 mid1 0 stack_gates
xgm2 mid2 0 stack_gates
xgm3 mid3 0 stack_gates
xgm4 mid4 0 stack_gates
xgm5 mid5 0 stack_gates
xgm6 mid6 0 stack_gates
xgm7 mid7 0 stack_gates
xgm8 mid8 0 stack_gates
xgm9 mid9 0 stack_gates
xgm10 mid10 0 stack_gates
xgm11 mid11 0 stack_gates
xgm12 mid12 0 stack_gates
xgm13 mid13 0 stack_gates
xgm14 mid14 0 stack_gates
xgm15 mid15 0 stack_gates
xgm16 mid16 0 stack_gates
xgm17 mid17 0 stack_gates

* buffer loads
xct0 tapbuf0 vdd 0 clock_input
xct1 tapbuf1 vdd 0 clock_input
xct2 tapbuf2 vdd 0 clock_input
xct3 tapbuf3 vdd 0 clock_input
xct4 tapbuf4 vdd 0 clock_input
xct5 tapbuf5 vdd 0 clock_input
xct6 tapbuf6 vdd 0 clock_input
xct7 tapbuf7 vdd 0 clock_input
xct8 tapbuf8 vdd 0 clock_input
xct9 tapbuf9 vdd 0 clock_input
xct10 tapbuf10 vdd 0 clock_input
xct11 tapbuf11 vdd 0 clock_input
xct12 tapbuf12 vdd 0 clock_input
xct13 tapbuf13 vdd 0 clock_input
xct14 tapbuf14 vdd 0 clock_input
xct15 tapbuf15 vdd 0 clock_input
xct16 tapbuf16 vdd 0 clock_input
xct17 tapbuf17 vdd 0 clock_input
xcp0 pfdbuf0 vdd 0 clock_input
xcp1 pfdbuf1 vdd 0 clock_input
xcp2 pfdbuf2 vdd 0 clock_input
xcp3 pfdbuf3 vdd 0 clock_input
xcp4 pfdbuf4 vdd 0 clock_input
xcp5 pfdbuf5 vdd 0 clock_input
xcp6 pfdbuf6 vdd 0 clock_input
xcp7 pfdbuf7 vdd 0 clock_input
xcp8 pfdbuf8 vdd 0 clock_input
xcp9 pfdbuf9 vdd 0 clock_input
xcp10 pfdbuf10 vdd 0 clock_input
xcp11 pfdbuf11 vdd 0 clock_input
xcp12 pfdbuf12 vdd 0 clock_input
xcp13 pfdbuf13 vdd 0 clock_input
xcp14 pfdbuf14 vdd 0 clock_input
xcp15 pfdbuf15 vdd 0 clock_input
xcp16 pfdbuf16 vdd 0 clock_input
xcp17 pfdbuf17 vdd 0 clock_input

.option method=trap klu

.control
set noaskquit

* probes that the measurements read
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
save v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16)
save v(tap17) v(xwin.vlo_ref) v(xwin.vhi_ref) v(xwin.vgd_ref)
save v(quietarm) v(fallarm) v(risearm)

let half = @vdd[dc]/2
let lo_delay = vector(4)
let hi_delay = vector(4)
let guard_delay = vector(4)
let stages = vector(16)
let spread = 0
let failed = 0
let window_lo_v = -1
let window_hi_v = -1
let window_guard_v = -1

* pauses and time steps
* Every run pauses on its way, and each pause arms the next by its threshold, because a stop can
* only be taken back by its number. Once the first reference edge has passed tap 17, the line is
* quiet until the timed edge starts at 12.6 ns, one of the source's own breakpoints, and the run
* takes long steps up to there: with nostepsizelimit and no maximum step, ngspice limits the step
* to a fiftieth of the run (1.2 ns), and it reads the limit again on every resume. From 12.6 ns the
* limit is the 20 ps tran step. A line still high at 12.6 ns first pauses on tap 16's fall. The run
* ends at its first time point with tap 16 above half after the timed edge, and a run without that
* edge by 60 ns gives no figures.
* Against 20 ps steps all through (signoff sim at typical and fast, commit 2838f06), no line or
* stage delay moved by more than 0.03 ps. Long steps from 0 ns, through the first edge, took a
* third more Newton iterations at the fast corner than 20 ps steps did, so they start once the
* edge has passed tap 17.
let lead_end = 12.6e-9
let end_time = 60e-9
stop when time = $&lead_end
stop when v(tap17) < v(quietarm)
stop when v(tap16) < v(fallarm)
stop when v(tap16) > v(risearm)

* every band at both window limits and at the band search's guard
let band = 0
while band < 4
  let bit0 = 2*half*(band - 2*floor(band/2))
  let bit1 = 2*half*floor(band/2)
  alter vband0 dc = $&bit0
  alter vband1 dc = $&bit1
  * The loop index must not share a name with a node, or after each tran the node's vector is read instead.
  let level_index = 0
  while level_index < 3
    * Vlo, the guard and Vhi
    if level_index = 0
      let point = 0
    end
    if level_index = 1
      let point = 2
    end
    if level_index = 2
      let point = 1
    end
    if point = 2
      alter vlevel dc = 0
      alter vguardlevel dc = 1
    else
      alter vlevel dc = $&point
      alter vguardlevel dc = 0
    end
    alter vquietarm dc = $&half
    alter vfallarm dc = -10
    alter vrisearm dc = 10
    tran 20p $&end_time
    alter vquietarm dc = -10
    if time[length(time) - 1] < lead_end
      set nostepsizelimit
      resume
      unset nostepsizelimit
    end
    if abs(time[length(time) - 1] - lead_end) > 1e-15
      echo "line bench: band $&band level $&point did not pause at the timed edge"
      let failed = failed + 1
    else
      if v(tap16)[length(time) - 1] > half
        alter vfallarm dc = $&half
        resume
        alter vfallarm dc = -10
      end
      if v(tap16)[length(time) - 1] < half
        if time[length(time) - 1] < end_time - 1e-9
          alter vrisearm dc = $&half
          resume
        end
      end
    end

    * window limits
    if band = 0
      if point = 0
        meas tran vlo_ref find v(xwin.vlo_ref) at=1n
        meas tran vhi_ref find v(xwin.vhi_ref) at=1n
        meas tran vgd_ref find v(xwin.vgd_ref) at=1n
        let window_lo_v = vlo_ref
        let window_hi_v = vhi_ref
        let window_guard_v = vgd_ref
      end
    end

    * line delay
    let line = -1
    meas tran line trig v(tap0) val=$&half rise=1 targ v(tap16) val=$&half rise=1
    if line < 0
      let failed = failed + 1
    end
    if point = 0
      let lo_delay[band] = line
    end
    if point = 1
      let hi_delay[band] = line
    end
    if point = 2
      let guard_delay[band] = line
    end

    * stage delays, rising edges
    let s1 = -1
    let s2 = -1
    let s3 = -1
    let s4 = -1
    let s5 = -1
    let s6 = -1
    let s7 = -1
    let s8 = -1
    let s9 = -1
    let s10 = -1
    let s11 = -1
    let s12 = -1
    let s13 = -1
    let s14 = -1
    let s15 = -1
    let s16 = -1
    meas tran s1 trig v(tap0) val=$&half rise=1 targ v(tap1) val=$&half rise=1
    meas tran s2 trig v(tap1) val=$&half rise=1 targ v(tap2) val=$&half rise=1
    meas tran s3 trig v(tap2) val=$&half rise=1 targ v(tap3) val=$&half rise=1
    meas tran s4 trig v(tap3) val=$&half rise=1 targ v(tap4) val=$&half rise=1
    meas tran s5 trig v(tap4) val=$&half rise=1 targ v(tap5) val=$&half rise=1
    meas tran s6 trig v(tap5) val=$&half rise=1 targ v(tap6) val=$&half rise=1
    meas tran s7 trig v(tap6) val=$&half rise=1 targ v(tap7) val=$&half rise=1
    meas tran s8 trig v(tap7) val=$&half rise=1 targ v(tap8) val=$&half rise=1
    meas tran s9 trig v(tap8) val=$&half rise=1 targ v(tap9) val=$&half rise=1
    meas tran s10 trig v(tap9) val=$&half rise=1 targ v(tap10) val=$&half rise=1
    meas tran s11 trig v(tap10) val=$&half rise=1 targ v(tap11) val=$&half rise=1
    meas tran s12 trig v(tap11) val=$&half rise=1 targ v(tap12) val=$&half rise=1
    meas tran s13 trig v(tap12) val=$&half rise=1 targ v(tap13) val=$&half rise=1
    meas tran s14 trig v(tap13) val=$&half rise=1 targ v(tap14) val=$&half rise=1
    meas tran s15 trig v(tap14) val=$&half rise=1 targ v(tap15) val=$&half rise=1
    meas tran s16 trig v(tap15) val=$&half rise=1 targ v(tap16) val=$&half rise=1
    let stages = vector(16)
    let stages[0] = s1
    let stages[1] = s2
    let stages[2] = s3
    let stages[3] = s4
    let stages[4] = s5
    let stages[5] = s6
    let stages[6] = s7
    let stages[7] = s8
    let stages[8] = s9
    let stages[9] = s10
    let stages[10] = s11
    let stages[11] = s12
    let stages[12] = s13
    let stages[13] = s14
    let stages[14] = s15
    let stages[15] = s16
    if vecmin(stages) < 0
      let failed = failed + 1
    end
    let run_spread = vecmax(stages) - vecmin(stages)
    if run_spread > spread
      let spread = run_spread
    end

    destroy all
    let level_index = level_index + 1
  end
  let band = band + 1
end

* figures
if window_lo_v < 0
  let failed = failed + 1
end
if window_hi_v < 0
  let failed = failed + 1
end
if window_guard_v < 0
  let failed = failed + 1
end
if failed > 0
  echo "line bench: $&failed measurement(s) failed, no figures printed"
else
  let delay_min_ns = hi_delay[0]*1e9
  let delay_max_ns = lo_delay[3]*1e9
  echo "delay_min_ns = $&delay_min_ns"
  echo "delay_max_ns = $&delay_max_ns"
  let pair = 0
  while pair < 3
    let upper = pair + 1
    let top = lo_delay[pair]
    if lo_delay[upper] < top
      let top = lo_delay[upper]
    end
    let bottom = hi_delay[pair]
    if hi_delay[upper] > bottom
      let bottom = hi_delay[upper]
    end
    let narrow = lo_delay[pair] - hi_delay[pair]
    if lo_delay[upper] - hi_delay[upper] < narrow
      let narrow = lo_delay[upper] - hi_delay[upper]
    end
    let overlap_pct = 100*(top - bottom)/narrow
    echo "overlap_pct = $&overlap_pct"
    let pair = pair + 1
  end

  * The band search rejects a band whose lock point lies below the guard, so the next band
  * must reach that delay below Vhi.
  let pair = 0
  while pair < 3
    let upper = pair + 1
    let top = guard_delay[pair]
    if guard_delay[upper] < top
      let top = guard_delay[upper]
    end
    let bottom = hi_delay[pair]
    if hi_delay[upper] > bottom
      let bottom = hi_delay[upper]
    end
    let narrow = lo_delay[pair] - hi_delay[pair]
    if lo_delay[upper] - hi_delay[upper] < narrow
      let narrow = lo_delay[upper] - hi_delay[upper]
    end
    let guard_overlap_pct = 100*(top - bottom)/narrow
    echo "guard_overlap_pct = $&guard_overlap_pct"
    let pair = pair + 1
  end
  let delay_max_guard_ns = guard_delay[3]*1e9
  echo "delay_max_guard_ns = $&delay_max_guard_ns"

  echo "window_lo_v = $&window_lo_v"
  echo "window_hi_v = $&window_hi_v"
  echo "window_guard_v = $&window_guard_v"
  let stage_spread_ps = spread*1e12
  echo "stage_spread_ps = $&stage_spread_ps"
  let delay_b0_lo_ns = lo_delay[0]*1e9
  let delay_b0_hi_ns = hi_delay[0]*1e9
  let delay_b1_lo_ns = lo_delay[1]*1e9
  let delay_b1_hi_ns = hi_delay[1]*1e9
  let delay_b2_lo_ns = lo_delay[2]*1e9
  let delay_b2_hi_ns = hi_delay[2]*1e9
  let delay_b3_lo_ns = lo_delay[3]*1e9
  let delay_b3_hi_ns = hi_delay[3]*1e9
  echo "delay_b0_lo_ns = $&delay_b0_lo_ns"
  echo "delay_b0_hi_ns = $&delay_b0_hi_ns"
  echo "delay_b1_lo_ns = $&delay_b1_lo_ns"
  echo "delay_b1_hi_ns = $&delay_b1_hi_ns"
  echo "delay_b2_lo_ns = $&delay_b2_lo_ns"
  echo "delay_b2_hi_ns = $&delay_b2_hi_ns"
  echo "delay_b3_lo_ns = $&delay_b3_lo_ns"
  echo "delay_b3_hi_ns = $&delay_b3_hi_ns"
end
.endc
.end
