lockpat testbench: tapsamp lock pattern on the line held at its 125 MHz lock point, 40% and 60% reference duty
.param vdd=1.8

* synchroniser input of the logic
.subckt sync_load in VDD VSS
xp out in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn out in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends sync_load

* spine root repeater, the combiner's load, with the gates of its second inverter
.subckt spine_input ph VDD VSS
xp1 in ph VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 as=1.102 ad=1.102 ps=8.18 pd=8.18
xn1 in ph VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xp2 VDD in VDD VDD sky130_fd_pr__pfet_01v8 w=19 l=0.15 as=5.51 ad=5.51 ps=38.58 pd=38.58
xn2 VSS in VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 as=2.088 ad=2.088 ps=14.98 pd=14.98
.ends spine_input

* supply and reference
* The search below rewrites the pulse: a slow period for the band scan, then 125 MHz at each duty.
vdd vdd 0 {vdd}
vsrc src 0 pulse({vdd} 0 0.5n 200p 200p 19.8n 40n)
rsrc src ref_in 50

* band and vctrl, set by the search
vband0 band0 0 0
vband1 band1 0 0
vctrl vctrl 0 1

* blocks as in the top level, with vctrl held by the bench
xrefbuf ref_in ref_sq vdd 0 refbuf
xclkdiv ref_sq clk_half vdd 0 clkdiv
xline ref_sq vctrl vbp band0 band1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17
+ tapbuf0 tapbuf1 tapbuf2 tapbuf3 tapbuf4 tapbuf5 tapbuf6 tapbuf7 tapbuf8 tapbuf9 tapbuf10 tapbuf11 tapbuf12 tapbuf13 tapbuf14 tapbuf15 tapbuf16 tapbuf17
+ pfdbuf0 pfdbuf1 pfdbuf2 pfdbuf3 pfdbuf4 pfdbuf5 pfdbuf6 pfdbuf7 pfdbuf8 pfdbuf9 pfdbuf10 pfdbuf11 pfdbuf12 pfdbuf13 pfdbuf14 pfdbuf15 pfdbuf16 pfdbuf17
+ vdd 0 vcdl
xbias vctrl vbp istarve vdd 0 vbias
* The detector runs armed as in lock, because its reset inverters kick vbp every cycle. The pump's current goes into vctrl's source.
xpfd pfdbuf0 pfdbuf16 pfdbuf8 vdd vctrl up upb dn dnb vdd 0 pfd
xpump up upb dn dnb istarve band0 band1 0 vctrl vdd 0 cpump
xwin vctrl vlow vhigh vguard vdd 0 vwin
xsamp tapbuf0 tapbuf4 tapbuf5 tapbuf11 tapbuf15 tapbuf17 s4 s5 s11 s15 s17 vdd 0 tapsamp
xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17
+ ph0 ph1 ph2 ph3 vdd 0 combiner
xsp0 ph0 vdd 0 spine_input
xsp1 ph1 vdd 0 spine_input
xsp2 ph2 vdd 0 spine_input
xsp3 ph3 vdd 0 spine_input

* wire estimates, as in the top level
cwref ref_sq 0 6f
cwhalf clk_half 0 20f
cwpfd0 pfdbuf0 0 15f
cwpfd16 pfdbuf16 0 15f
cwpfd8 pfdbuf8 0 3f
cwsamp0 tapbuf0 0 15f
cwsamp4 tapbuf4 0 15f
cwsamp5 tapbuf5 0 15f
cwsamp11 tapbuf11 0 15f
cwsamp15 tapbuf15 0 15f
cwsamp17 tapbuf17 0 15f
* stubs on the buffer outputs that nothing uses, as in the top level
cwstub1 tapbuf1 0 8f
cwstub2 tapbuf2 0 8f
cwstub3 tapbuf3 0 8f
cwstub6 tapbuf6 0 8f
cwstub7 tapbuf7 0 8f
cwstub8 tapbuf8 0 8f
cwstub9 tapbuf9 0 8f
cwstub10 tapbuf10 0 8f
cwstub12 tapbuf12 0 8f
cwstub13 tapbuf13 0 8f
cwstub14 tapbuf14 0 8f
cwstub16 tapbuf16 0 8f
cwstubf1 pfdbuf1 0 8f
cwstubf2 pfdbuf2 0 8f
cwstubf3 pfdbuf3 0 8f
cwstubf4 pfdbuf4 0 8f
cwstubf5 pfdbuf5 0 8f
cwstubf6 pfdbuf6 0 8f
cwstubf7 pfdbuf7 0 8f
cwstubf9 pfdbuf9 0 8f
cwstubf10 pfdbuf10 0 8f
cwstubf11 pfdbuf11 0 8f
cwstubf12 pfdbuf12 0 8f
cwstubf13 pfdbuf13 0 8f
cwstubf14 pfdbuf14 0 8f
cwstubf15 pfdbuf15 0 8f
cwstubf17 pfdbuf17 0 8f
cwvbp vbp 0 30f
cwistarve istarve 0 10f
cwup up 0 4f
cwupb upb 0 4f
cwdn dn 0 4f
cwdnb dnb 0 4f
cwph0 ph0 0 10f
cwph1 ph1 0 10f
cwph2 ph2 0 10f
cwph3 ph3 0 10f
cwlow vlow 0 20f
cwhigh vhigh 0 20f
cwguard vguard 0 20f
cws4 s4 0 20f
cws5 s5 0 20f
cws11 s11 0 20f
cws15 s15 0 20f
cws17 s17 0 20f

* logic inputs
xls4 s4 vdd 0 sync_load
xls5 s5 vdd 0 sync_load
xls11 s11 vdd 0 sync_load
xls15 s15 vdd 0 sync_load
xls17 s17 vdd 0 sync_load

.option method=trap klu

.control
set noaskquit
let supply = @vdd[dc]
let half = supply/2
let period = 8e-9
let failed = 0

* Every value kept across runs is made here, before the first analysis, because 'destroy all'
* removes whatever a later 'let' creates in an analysis plot.
let window_lo_v = -1
let window_guard_v = -1
let window_hi_v = -1
let band = -1
let trial = 0
let bit0 = 0
let bit1 = 0
let scan_delay = -1
let delay = -1
let search_start = -1
let search_arrival = -1
let scan_guard = -1
let scan_hi = -1
let scan_end = 0
let guess = 0
let which = 0
let done = 0
let duty = 0
let width = 0
let volts = 0
let volts_old = -1
let log_now = 0
let log_old = 0
let shift = 0
let slope = 0
let tries = 0
let converged = 0
let index = 0
let tap = 0
let worst = 0
let clock = 0
let back = 0
let value = 0
let duties = vector(2)
let duties[0] = 0.4
let duties[1] = 0.6
let taps = vector(5)
let taps[0] = 4
let taps[1] = 5
let taps[2] = 11
let taps[3] = 15
let taps[4] = 17
let expected = vector(5)
let expected[0] = 0
let expected[1] = 0
let expected[2] = 1
let expected[3] = 1
let expected[4] = 0
let pattern = vector(2)
let margin = vector(2)
let tap_margin = vector(10)
let lock_error = vector(2)
let lock_volts = vector(2)
let tap0_duty = vector(2)

* window thresholds, from vwin's reference nodes as in the line bench
op
let window_lo_v = v(xwin.vlo_ref)
let window_guard_v = v(xwin.vgd_ref)
let window_hi_v = v(xwin.vhi_ref)
destroy all
if window_lo_v < 0
  let failed = failed + 1
end
if window_guard_v < 0
  let failed = failed + 1
end
if window_hi_v < 0
  let failed = failed + 1
end

* band search
* A band is taken as the controller takes it, the first whose lock point lies above the guard. The scan
* reference has a 40 ns period so that the slowest line still delivers each edge within one period.
* A scan run ends at 39 ns, 2 ns after an edge delayed by two periods, and the Vhi run 2 ns after the
* edge at the band's delay at the guard. Both pause as soon as tap 16 has risen after the reference's
* rise at 20.5 ns, one of the source's own breakpoints, so the pause adds no time step: the scan
* delays came out the same to seven digits as runs to the end (signoff sim at typical and fast on
* commit 2838f06).
alter @vsrc[pulse] = [ $&supply 0 0.5n 200p 200p 19.8n 40n ]
alter vctrl dc = $&window_guard_v
let trial = 0
while trial < 4
  let bit0 = supply*(trial - 2*floor(trial/2))
  let bit1 = supply*floor(trial/2)
  alter vband0 dc = $&bit0
  alter vband1 dc = $&bit1
  delete all
  stop when time > 20.5n when v(tap16) > $&half
  tran 10p 39n 0 50p
  let delay = -1
  meas tran delay trig v(tap0) val=$&half rise=1 targ v(tap16) val=$&half rise=1
  let scan_delay = delay
  destroy all
  if scan_delay < 0
    let failed = failed + 1
    break
  end
  if scan_delay ge period
    let band = trial
    let scan_guard = scan_delay
    break
  end
  let trial = trial + 1
end
if band < 0
  echo "lockpat: no band reaches the period at the guard"
  let failed = failed + 1
else
  alter vctrl dc = $&window_hi_v
  let scan_end = 20.7e-9 + scan_guard + 2e-9
  delete all
  stop when time > 20.5n when v(tap16) > $&half
  tran 10p $&scan_end 0 50p
  let delay = -1
  meas tran delay trig v(tap0) val=$&half rise=1 targ v(tap16) val=$&half rise=1
  let scan_hi = delay
  destroy all
  if scan_hi < 0
    let failed = failed + 1
  end
  if scan_hi gt period
    echo "lockpat: band $&band does not reach the period below Vhi"
    let failed = failed + 1
  end
end

* lock point and pattern at each duty
* From a guess with the starve current linear in vctrl, and a first step along the slope of that
* line, a secant on the log of the delay of the third edge runs until tap 16 lands within a
* picosecond of the next tap 0, and the run at the lock point is judged. The 60% search starts from
* the 40% lock point and takes its first step along the last 40% secant, so that no secant mixes the
* errors of the two duties.
* Every search run is set up as a judged run and paused as soon as the third edge has reached tap
* 16, on the first time step after 25 ns (a source breakpoint) with tap 16 high. Only the run at
* the lock point is resumed, to 56 ns, which covers the last crossing that a margin can read (60% of
* a period after the last judged clock).
* 'delete all' clears the pause before each run and before the resume. It also clears any save
* list, so this bench keeps every vector.
if failed = 0
  let guess = window_guard_v + (1/period - 1/scan_guard)/(1/scan_hi - 1/scan_guard)*(window_hi_v - window_guard_v)
  let which = 0
  while which < 2
    let duty = duties[which]
    let width = duty*period - 200e-12
    alter @vsrc[pulse] = [ 0 $&supply 1n 200p 200p $&width $&period ]
    let volts = guess
    let tries = 0
    let converged = 0
    while tries < 6
      alter vctrl dc = $&volts
      delete all
      stop when time > 25n when v(tap16) > $&half
      tran 10p 56n 0 20p
      let start = -1
      let arrival = -1
      meas tran start when v(tap0)=$&half rise=3
      let after = start + period/2
      meas tran arrival when v(tap16)=$&half rise=1 from=$&after
      let search_start = start
      let search_arrival = arrival
      let delay = arrival - start
      if search_start < 0
        let failed = failed + 1
        break
      end
      if search_arrival < search_start
        let failed = failed + 1
        break
      end
      let log_now = ln(delay/period)
      if abs(delay - period) < 1e-12
        if volts_old > 0
          let slope = (log_now - log_old)/(volts - volts_old)
        end
        let converged = 1
        break
      end
      destroy all
      if volts_old < 0
        let shift = log_now*(window_hi_v - window_guard_v)/(period*(1/scan_hi - 1/scan_guard))
      else
        if tries = 0
          let shift = -log_now/slope
        else
          let shift = -log_now*(volts - volts_old)/(log_now - log_old)
        end
      end
      let volts_old = volts
      let log_old = log_now
      let volts = volts + shift
      let tries = tries + 1
    end
    if converged = 0
      echo "lockpat: no lock point found at duty $&duty"
      let failed = failed + 1
      break
    end
    let guess = volts
    let lock_volts[which] = volts
    delete all
    resume
    let start = -1
    let arrival = -1
    meas tran start when v(tap0)=$&half rise=5
    let after = start + period/2
    meas tran arrival when v(tap16)=$&half rise=1 from=$&after
    if start < 0
      let failed = failed + 1
      break
    end
    if arrival < start
      let failed = failed + 1
      break
    end
    let lock_error[which] = (arrival - start - period)*1e12

    * judged clocks are tap 0 rises 4 to 7
    let clock_first = -1
    let clock_last = -1
    let fall_first = -1
    let clock_next = -1
    meas tran clock_first when v(tapbuf0)=$&half rise=4
    meas tran clock_last when v(tapbuf0)=$&half rise=7
    meas tran clock_next when v(tapbuf0)=$&half rise=5
    meas tran fall_first when v(tapbuf0)=$&half fall=1 from=$&clock_first
    let tap0_duty[which] = 100*(fall_first - clock_first)/(clock_next - clock_first)
    let window_start = clock_first + period/2
    let window_end = clock_last + period/2
    let pattern[which] = 1
    let margin[which] = 1
    let index = 0
    while index < 5
      let tap = taps[index]
      let high = -1
      let low = -1
      meas tran high max v(s$&tap) from=$&window_start to=$&window_end
      meas tran low min v(s$&tap) from=$&window_start to=$&window_end
      if expected[index] = 1
        if low < half
          let pattern[which] = 0
        end
      else
        if high > half
          let pattern[which] = 0
        end
      end

      * nearest edge of the sampled tap to each judged clock
      let worst = 1
      let clock = 4
      while clock < 8
        let edge = -1
        let before = -1
        let later = -1
        meas tran edge when v(tapbuf0)=$&half rise=$&clock
        let back = edge - period
        meas tran before when v(tapbuf$&tap)=$&half cross=last from=$&back to=$&edge
        meas tran later when v(tapbuf$&tap)=$&half cross=1 from=$&edge
        if before < 0
          let failed = failed + 1
        end
        if later < 0
          let failed = failed + 1
        end
        if edge - before < worst
          let worst = edge - before
        end
        if later - edge < worst
          let worst = later - edge
        end
        let clock = clock + 1
      end
      let tap_margin[5*which + index] = worst*1e12
      if worst < margin[which]
        let margin[which] = worst
      end
      let index = index + 1
    end
    let margin[which] = margin[which]*1e12
    destroy all
    let which = which + 1
  end
  let done = which
end

* figures
if failed > 0
  echo "lockpat: $&failed measurement(s) failed, no figures printed"
else
  if done < 2
    echo "lockpat: stopped after $&done duties, no figures printed"
  else
    echo "window_lo_v = $&window_lo_v"
    echo "window_guard_v = $&window_guard_v"
    echo "window_hi_v = $&window_hi_v"
    echo "band = $&band"
    let which = 0
    while which < 2
      let value = 100*duties[which]
      echo "duty_pct = $&value"
      let value = tap0_duty[which]
      echo "tap0_duty_pct = $&value"
      let value = lock_volts[which]
      echo "vlock_v = $&value"
      let value = lock_error[which]
      echo "lock_err_ps = $&value"
      let value = pattern[which]
      echo "pattern_ok = $&value"
      let value = margin[which]
      echo "margin_ps = $&value"
      let value = tap_margin[5*which]
      echo "tap4_margin_ps = $&value"
      let value = tap_margin[5*which + 1]
      echo "tap5_margin_ps = $&value"
      let value = tap_margin[5*which + 2]
      echo "tap11_margin_ps = $&value"
      let value = tap_margin[5*which + 3]
      echo "tap15_margin_ps = $&value"
      let value = tap_margin[5*which + 4]
      echo "tap17_margin_ps = $&value"
      let which = which + 1
    end
  end
end
.endc

.end
