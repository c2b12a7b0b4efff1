refbuf testbench: squaring of a slow 125 MHz reference
.param vdd=1.8

* supplies
vdd_dut vdd 0 {vdd}
vdd_load vddl 0 {vdd}

* off-chip reference, 1 ns edges through 50 ohm
vref src 0 pulse(0 {vdd} 1n 1n 1n 3n 8n)
rsrc src ref_in 50

xdut ref_in ref_sq vdd 0 refbuf

* loads
* stage 0 input switches of the line
xlinep line_mid ref_sq vddl vddl sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=4.58 pd=4.58
xlinen line_mid ref_sq 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
* clkdiv clock gates (1.26 um PMOS and 1.68 um NMOS in all), lumped as one inverter
xdivp div_in ref_sq vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xdivn div_in ref_sq 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* wire estimate
cwire ref_sq 0 10f

.option method=trap
.tran 2p 40n 0 5p

* delay and edges, third cycle
.meas tran tpd_rise trig v(ref_in) val={vdd/2} rise=3 targ v(ref_sq) val={vdd/2} rise=3
.meas tran tpd_fall trig v(ref_in) val={vdd/2} fall=3 targ v(ref_sq) val={vdd/2} fall=3
.meas tran t_rise trig v(ref_sq) val={0.1*vdd} rise=3 targ v(ref_sq) val={0.9*vdd} rise=3
.meas tran t_fall trig v(ref_sq) val={0.9*vdd} fall=3 targ v(ref_sq) val={0.1*vdd} fall=3
.meas tran t_high trig v(ref_sq) val={vdd/2} rise=3 targ v(ref_sq) val={vdd/2} fall=3
.meas tran tpd_rise_ps param='tpd_rise*1e12'
.meas tran tpd_fall_ps param='tpd_fall*1e12'
.meas tran rise_ps param='t_rise*1e12'
.meas tran fall_ps param='t_fall*1e12'
.meas tran duty_pct param='t_high/8e-9*100'

* supply power over two whole periods
.meas tran i_avg avg i(vdd_dut) from=16n to=32n
.meas tran power_uw param='-i_avg*vdd*1e6'

.end
