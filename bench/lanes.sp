lanes testbench: duty cycle at every lane tap with the line held at its 140 MHz lock point
.param vdd=1.8

* synchroniser input of the logic
.subckt sync_load in VDD VSS
xp out in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn out in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends sync_load

* supply and reference
* The search below rewrites the pulse: a slow period for the band scan, then 140 MHz at 50% duty.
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
xspine ph0 ph1 ph2 ph3
+ lane0_ph0 lane0_ph1 lane0_ph2 lane0_ph3 lane1_ph0 lane1_ph1 lane1_ph2 lane1_ph3 lane2_ph0 lane2_ph1 lane2_ph2 lane2_ph3 lane3_ph0 lane3_ph1 lane3_ph2 lane3_ph3
+ vdd 0 spine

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
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
let half = supply/2
let period = 1/140e6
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
let volts = 0
let volts_old = -1
let log_now = 0
let log_old = 0
let shift = 0
let slope = 0
let tries = 0
let converged = 0
let width = period/2 - 200e-12
let pause = 1e-9 + 3*period
let finish = 1e-9 + 8.5*period
let lock_volts = -1
let lock_error = 0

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

* band search, as the lock pattern bench runs it
* A band is taken as the controller takes it, the first whose lock point lies above the guard. The
* scan reference has a 40 ns period so that the slowest line still delivers each edge within one
* period, and each scan run pauses once tap 16 has risen after the reference's rise at 20.5 ns.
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
  echo "lanes: no band reaches the period at the guard"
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
    echo "lanes: band $&band does not reach the period below Vhi"
    let failed = failed + 1
  end
end

* lock point at 140 MHz and 50% duty
* From a guess with the starve current linear in vctrl, a secant on the log of the delay of the
* third edge runs until tap 16 lands within a picosecond of the next tap 0. Each search run pauses
* as soon as that edge has reached tap 16, on the first time step after the source's breakpoint at
* the fourth edge, and only the run at the lock point is resumed to its end, which lies half a
* period after the ninth edge. 'delete all' clears the pause before each run and before the resume.
* These runs take a 20 ps maximum step: against 10 ps the lanes' duty moved by up to 0.14% over
* the twelve crossings (CI runs on commits 650e6ff and 53749c7), and the run at ss, -40 C, 1.71 V
* and RC high took 37% less CPU.
if failed = 0
  alter @vsrc[pulse] = [ 0 $&supply 1n 200p 200p $&width $&period ]
  let volts = window_guard_v + (1/period - 1/scan_guard)/(1/scan_hi - 1/scan_guard)*(window_hi_v - window_guard_v)
  let tries = 0
  while tries < 6
    alter vctrl dc = $&volts
    delete all
    stop when time > $&pause when v(tap16) > $&half
    tran 20p $&finish 0 20p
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
      let converged = 1
      break
    end
    destroy all
    if volts_old < 0
      let shift = log_now*(window_hi_v - window_guard_v)/(period*(1/scan_hi - 1/scan_guard))
    else
      let shift = -log_now*(volts - volts_old)/(log_now - log_old)
    end
    let volts_old = volts
    let log_old = log_now
    let volts = volts + shift
    let tries = tries + 1
  end
  if converged = 0
    echo "lanes: no lock point found"
    let failed = failed + 1
  end
end

* the run at the lock point, resumed to its end
if failed = 0
  let lock_volts = volts
  delete all
  resume
  let start = -1
  let arrival = -1
  meas tran start when v(tap0)=$&half rise=8
  let after = start + period/2
  meas tran arrival when v(tap16)=$&half rise=1 from=$&after
  if start < 0
    let failed = failed + 1
  end
  if arrival < start
    let failed = failed + 1
  end
  let lock_error = (arrival - start - period)*1e12
  wrdata lanes.dat v(tap0) v(ph0) v(ph1) v(ph2) v(ph3) v(lane0_ph0) v(lane0_ph1) v(lane0_ph2) v(lane0_ph3) v(lane1_ph0) v(lane1_ph1) v(lane1_ph2) v(lane1_ph3) v(lane2_ph0) v(lane2_ph1) v(lane2_ph2) v(lane2_ph3) v(lane3_ph0) v(lane3_ph1) v(lane3_ph2) v(lane3_ph3)
end

* figures of the lock point; the post script reads lanes.dat for the duty cycles
if failed > 0
  echo "lanes: $&failed measurement(s) failed, no figures printed"
else
  echo "window_guard_v = $&window_guard_v"
  echo "band = $&band"
  echo "vlock_v = $&lock_volts"
  echo "lock_err_ps = $&lock_error"
end
.endc

.end
