* fairtap line bench, fastest point only: tap 0 to tap 16 delay of band 0 at the top of the window
.param vdd=1.8

* supplies and reference
* The reference starts high, so the band capacitors that are switched off settle before the timed rising edge.
vdd vdd 0 {vdd}
vref src 0 pulse({vdd} 0 0.5n 100p 100p 12n 160n)
rref src ref_sq 50

* band select and window level
vband0 band0 0 0
vband1 band1 0 0
vlevel level 0 1
vguardlevel guardlevel 0 0

* pause thresholds, out of reach until the run arms them
vquietarm quietarm 0 -10
vfallarm fallarm 0 -10
vrisearm risearm 0 10
evctrl vctrl 0 vol='v(xwin.vlo_ref) + v(level)*(v(xwin.vhi_ref) - v(xwin.vlo_ref)) + v(guardlevel)*(v(xwin.vgd_ref) - v(xwin.vlo_ref))'

* cells, vbias and vwin from their schematics beside the drawn line
.include ../spice/vbias.spice
.include ../spice/vwin.spice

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
set num_threads=1

save v(tap0) v(tap16) v(tap17) v(xwin.vhi_ref) v(quietarm) v(fallarm) v(risearm)

let half = @vdd[dc]/2
* The timed reference edge ends at 12.7 ns. The run allows a line delay of up to 20 ns, far
* beyond the row's limit, so a slow line still gives a figure.
let end_time = 12.7e-9 + 20e-9 + 2e-9

* pauses and time steps
* Once the first reference edge has passed tap 17, the line is quiet until the timed edge starts at
* 12.6 ns, one of the source's own breakpoints. The run pauses there and takes long steps up to
* 12.6 ns (with nostepsizelimit and no maximum step, a fiftieth of the run), and 20 ps steps from
* there. It pauses for good at its first time point with tap 16 above half after the timed edge.
* Against 20 ps steps all through (signoff sim at typical, commit 2838f06), the delay moved by
* 0.003 ps.
let lead_end = 12.6e-9
stop when time = $&lead_end
stop when v(tap17) < v(quietarm)
stop when v(tap16) < v(fallarm)
stop when v(tap16) > v(risearm)
alter vquietarm dc = $&half
tran 20p $&end_time
alter vquietarm dc = -10
if time[length(time) - 1] < lead_end
  set nostepsizelimit
  resume
  unset nostepsizelimit
end
let on_time = 0
if abs(time[length(time) - 1] - lead_end) < 1e-15
  let on_time = 1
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

let line = -1
let window_hi_v = -1
meas tran line trig v(tap0) val=$&half rise=1 targ v(tap16) val=$&half rise=1
meas tran window_hi_v find v(xwin.vhi_ref) at=1n
if on_time = 0
  let line = -1
  echo "line bench: the run did not pause at the timed edge"
end
if line < 0
  echo "line bench: the line delay was not measured, no figure printed"
else
  let delay_min_ns = line*1e9
  echo "delay_min_ns = $&delay_min_ns"
  echo "window_hi_v = $&window_hi_v"
end
.endc
.end
