clkdiv testbench: divide-by-two of the squared reference, steady and from power-up
.param vdd=1.8

* supplies
* The second divider powers up with its clock already running.
vdd_dut vdd 0 {vdd}
vdd_ramp vddr 0 pwl(0 0 10n {vdd})
vdd_load vddl 0 {vdd}

* squared reference, 50 ps edges through about the refbuf output resistance
vref src 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
rsrc src ref_sq 500
rsrc_ramp src ref_sq_ramp 500

* dividers
xdut ref_sq clk_half vdd 0 clkdiv
xramp ref_sq_ramp clk_half_ramp vddr 0 clkdiv

* loads
* one logic clock input as a kit inverter, plus wire estimate
xlp clk_load clk_half vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xln clk_load clk_half 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
cwire clk_half 0 6f
xlpr clk_load_ramp clk_half_ramp vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlnr clk_load_ramp clk_half_ramp 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
cwire_ramp clk_half_ramp 0 6f

* uninitialised state
* The steady divider starts with its dynamic nodes at mid-supply.
.ic v(xdut.q)={vdd/2} v(xdut.n1)={vdd/2} v(xdut.n2)={vdd/2} v(xdut.qb)={vdd/2}

.option method=trap
.tran 5p 90n 0 20p uic

* steady divider, fourth output cycle
.meas tran t_period trig v(clk_half) val={vdd/2} rise=4 targ v(clk_half) val={vdd/2} rise=5
.meas tran t_high trig v(clk_half) val={vdd/2} rise=4 targ v(clk_half) val={vdd/2} fall=4
.meas tran period_ns param='t_period*1e9'
.meas tran duty_pct param='t_high/t_period*100'
* The divider toggles on every rising ref_sq edge, so the first clk_half crossing after each edge is its own output edge.
.meas tran tco_a trig v(ref_sq) val={vdd/2} td=40n rise=1 targ v(clk_half) val={vdd/2} td=40n cross=1
.meas tran tco_b trig v(ref_sq) val={vdd/2} td=48n rise=1 targ v(clk_half) val={vdd/2} td=48n cross=1
.meas tran clk_to_out_a_ps param='tco_a*1e12'
.meas tran clk_to_out_b_ps param='tco_b*1e12'

* steady divider, first whole output period after the mid-supply start
* The crossing at 0 ns is clk_half leaving its uic value and is skipped.
.meas tran t_first trig v(clk_half) val={vdd/2} td=0.5n rise=1 targ v(clk_half) val={vdd/2} td=0.5n rise=2
.meas tran first_period_ns param='t_first*1e9'

* divider powered up with the clock running
* Edges while the supply is still ramping do not count, so timing starts when it reaches vdd at 10 ns.
.meas tran t_start when v(clk_half_ramp)={vdd/2} td=10n rise=1
.meas tran t_ramp1 trig v(clk_half_ramp) val={vdd/2} td=10n rise=1 targ v(clk_half_ramp) val={vdd/2} td=10n rise=2
.meas tran t_ramp2 trig v(clk_half_ramp) val={vdd/2} td=10n rise=2 targ v(clk_half_ramp) val={vdd/2} td=10n rise=3
.meas tran start_ns param='t_start*1e9-10'
.meas tran ramp_period1_ns param='t_ramp1*1e9'
.meas tran ramp_period2_ns param='t_ramp2*1e9'

* supply power over one output period
.meas tran i_avg avg i(vdd_dut) from=65n to=81n
.meas tran power_uw param='-i_avg*vdd*1e6'

.end
