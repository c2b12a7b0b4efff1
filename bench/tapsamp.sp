tapsamp testbench: lock pattern at 40% and 60% reference duty, clock to output
.param vdd=1.8

* synchroniser input of the logic, as a kit inverter and wire estimate
.subckt sync_load in VDD VSS
xp out in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn out in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cwire in VSS 2f
.ends sync_load

* supplies
vdd40 vdd40 0 {vdd}
vdd60 vdd60 0 {vdd}
vddt vddt 0 {vdd}
vddl vddl 0 {vdd}

* taps in lock at 125 MHz, one stage is 500 ps
* Each tap buffer is a 100 ps edge behind 4.7 kohm, about a minimum inverter's output resistance.
* 40% duty
vd40_0 d40_src0 0 pulse(0 {vdd} 1n 100p 100p 3.1n 8n)
rd40_0 d40_src0 d40_tapbuf0 4.7k
vd40_4 d40_src4 0 pulse(0 {vdd} 3n 100p 100p 3.1n 8n)
rd40_4 d40_src4 d40_tapbuf4 4.7k
vd40_5 d40_src5 0 pulse(0 {vdd} 3.5n 100p 100p 3.1n 8n)
rd40_5 d40_src5 d40_tapbuf5 4.7k
vd40_11 d40_src11 0 pulse(0 {vdd} 6.5n 100p 100p 3.1n 8n)
rd40_11 d40_src11 d40_tapbuf11 4.7k
vd40_15 d40_src15 0 pulse(0 {vdd} 8.5n 100p 100p 3.1n 8n)
rd40_15 d40_src15 d40_tapbuf15 4.7k
vd40_17 d40_src17 0 pulse(0 {vdd} 9.5n 100p 100p 3.1n 8n)
rd40_17 d40_src17 d40_tapbuf17 4.7k
* 60% duty
vd60_0 d60_src0 0 pulse(0 {vdd} 1n 100p 100p 4.7n 8n)
rd60_0 d60_src0 d60_tapbuf0 4.7k
vd60_4 d60_src4 0 pulse(0 {vdd} 3n 100p 100p 4.7n 8n)
rd60_4 d60_src4 d60_tapbuf4 4.7k
vd60_5 d60_src5 0 pulse(0 {vdd} 3.5n 100p 100p 4.7n 8n)
rd60_5 d60_src5 d60_tapbuf5 4.7k
vd60_11 d60_src11 0 pulse(0 {vdd} 6.5n 100p 100p 4.7n 8n)
rd60_11 d60_src11 d60_tapbuf11 4.7k
vd60_15 d60_src15 0 pulse(0 {vdd} 8.5n 100p 100p 4.7n 8n)
rd60_15 d60_src15 d60_tapbuf15 4.7k
vd60_17 d60_src17 0 pulse(0 {vdd} 9.5n 100p 100p 4.7n 8n)
rd60_17 d60_src17 d60_tapbuf17 4.7k

* toggling data for clock to output, every data pin from one pattern at half the clock rate
vt_0 t_src0 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
rt_0 t_src0 t_tapbuf0 4.7k
vt_d t_srcd 0 pulse(0 {vdd} 5n 100p 100p 7.9n 16n)
rt_4 t_srcd t_tapbuf4 4.7k
rt_5 t_srcd t_tapbuf5 4.7k
rt_11 t_srcd t_tapbuf11 4.7k
rt_15 t_srcd t_tapbuf15 4.7k
rt_17 t_srcd t_tapbuf17 4.7k

* samplers
xd40 d40_tapbuf0 d40_tapbuf4 d40_tapbuf5 d40_tapbuf11 d40_tapbuf15 d40_tapbuf17 d40_s4 d40_s5 d40_s11 d40_s15 d40_s17 vdd40 0 tapsamp
xd60 d60_tapbuf0 d60_tapbuf4 d60_tapbuf5 d60_tapbuf11 d60_tapbuf15 d60_tapbuf17 d60_s4 d60_s5 d60_s11 d60_s15 d60_s17 vdd60 0 tapsamp
xt t_tapbuf0 t_tapbuf4 t_tapbuf5 t_tapbuf11 t_tapbuf15 t_tapbuf17 t_s4 t_s5 t_s11 t_s15 t_s17 vddt 0 tapsamp

* loads
xld40_4 d40_s4 vddl 0 sync_load
xld40_5 d40_s5 vddl 0 sync_load
xld40_11 d40_s11 vddl 0 sync_load
xld40_15 d40_s15 vddl 0 sync_load
xld40_17 d40_s17 vddl 0 sync_load
xld60_4 d60_s4 vddl 0 sync_load
xld60_5 d60_s5 vddl 0 sync_load
xld60_11 d60_s11 vddl 0 sync_load
xld60_15 d60_s15 vddl 0 sync_load
xld60_17 d60_s17 vddl 0 sync_load
xlt_4 t_s4 vddl 0 sync_load
xlt_5 t_s5 vddl 0 sync_load
xlt_11 t_s11 vddl 0 sync_load
xlt_15 t_s15 vddl 0 sync_load
xlt_17 t_s17 vddl 0 sync_load

.option method=trap
.tran 5p 60n 0 10p

* pattern over the five clock edges from 25 ns to 57 ns
* A sample reads 1 or 0 only if its output stays on that side of mid-supply through every edge, and 0.5 otherwise.
.meas tran d40_s4_max max v(d40_s4) from=18n to=60n
.meas tran d40_s4_min min v(d40_s4) from=18n to=60n
.meas tran s4_40 param='d40_s4_min > vdd/2 ? 1 : (d40_s4_max < vdd/2 ? 0 : 0.5)'
.meas tran d40_s5_max max v(d40_s5) from=18n to=60n
.meas tran d40_s5_min min v(d40_s5) from=18n to=60n
.meas tran s5_40 param='d40_s5_min > vdd/2 ? 1 : (d40_s5_max < vdd/2 ? 0 : 0.5)'
.meas tran d40_s11_max max v(d40_s11) from=18n to=60n
.meas tran d40_s11_min min v(d40_s11) from=18n to=60n
.meas tran s11_40 param='d40_s11_min > vdd/2 ? 1 : (d40_s11_max < vdd/2 ? 0 : 0.5)'
.meas tran d40_s15_max max v(d40_s15) from=18n to=60n
.meas tran d40_s15_min min v(d40_s15) from=18n to=60n
.meas tran s15_40 param='d40_s15_min > vdd/2 ? 1 : (d40_s15_max < vdd/2 ? 0 : 0.5)'
.meas tran d40_s17_max max v(d40_s17) from=18n to=60n
.meas tran d40_s17_min min v(d40_s17) from=18n to=60n
.meas tran s17_40 param='d40_s17_min > vdd/2 ? 1 : (d40_s17_max < vdd/2 ? 0 : 0.5)'
.meas tran d60_s4_max max v(d60_s4) from=18n to=60n
.meas tran d60_s4_min min v(d60_s4) from=18n to=60n
.meas tran s4_60 param='d60_s4_min > vdd/2 ? 1 : (d60_s4_max < vdd/2 ? 0 : 0.5)'
.meas tran d60_s5_max max v(d60_s5) from=18n to=60n
.meas tran d60_s5_min min v(d60_s5) from=18n to=60n
.meas tran s5_60 param='d60_s5_min > vdd/2 ? 1 : (d60_s5_max < vdd/2 ? 0 : 0.5)'
.meas tran d60_s11_max max v(d60_s11) from=18n to=60n
.meas tran d60_s11_min min v(d60_s11) from=18n to=60n
.meas tran s11_60 param='d60_s11_min > vdd/2 ? 1 : (d60_s11_max < vdd/2 ? 0 : 0.5)'
.meas tran d60_s15_max max v(d60_s15) from=18n to=60n
.meas tran d60_s15_min min v(d60_s15) from=18n to=60n
.meas tran s15_60 param='d60_s15_min > vdd/2 ? 1 : (d60_s15_max < vdd/2 ? 0 : 0.5)'
.meas tran d60_s17_max max v(d60_s17) from=18n to=60n
.meas tran d60_s17_min min v(d60_s17) from=18n to=60n
.meas tran s17_60 param='d60_s17_min > vdd/2 ? 1 : (d60_s17_max < vdd/2 ? 0 : 0.5)'

* 1 when both samplers read the lock pattern s4 = 0, s5 = 0, s11 = 1, s15 = 1, s17 = 0
.meas tran pattern_40 param='s4_40 == 0 ? (s5_40 == 0 ? (s11_40 == 1 ? (s15_40 == 1 ? (s17_40 == 0 ? 1 : 0) : 0) : 0) : 0) : 0'
.meas tran pattern_60 param='s4_60 == 0 ? (s5_60 == 0 ? (s11_60 == 1 ? (s15_60 == 1 ? (s17_60 == 0 ? 1 : 0) : 0) : 0) : 0) : 0'
.meas tran pattern_ok param='pattern_40 * pattern_60'

* clock to output, s11 of the toggling sampler
* data is high at the 9 ns edge and low at the 17 ns edge
.meas tran tcq_r trig v(t_tapbuf0) val={vdd/2} td=8.5n rise=1 targ v(t_s11) val={vdd/2} td=8.5n rise=1
.meas tran tcq_f trig v(t_tapbuf0) val={vdd/2} td=16.5n rise=1 targ v(t_s11) val={vdd/2} td=16.5n fall=1
.meas tran tcq_rise_ps param='tcq_r*1e12'
.meas tran tcq_fall_ps param='tcq_f*1e12'

* supply power at 40% duty, five periods
.meas tran i_avg avg i(vdd40) from=17n to=57n
.meas tran power_uw param='-i_avg*vdd*1e6'

.end
