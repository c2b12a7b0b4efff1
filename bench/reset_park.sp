reset_park testbench: controller reset with a running reference and a dead line
.param vdd=1.8

* supplies
vdd_dut vdd 0 {vdd}

* off-chip reference, 125 MHz with 1 ns edges through 50 ohm
vref src 0 pulse(0 {vdd} 1n 1n 1n 3n 8n)
rsrc src ref_in 50

* reference path
xref ref_in ref_sq vdd 0 refbuf
xdiv ref_sq clk_half vdd 0 clkdiv

* dead line
* The loop filter starts discharged, so every starve device of the line is off until park pulls vctrl up.
xpfd pfdbuf0 pfdbuf16 pfdbuf8 arm vctrl up upb dn dnb vdd 0 pfd
xpump up upb dn dnb istarve band0 band1 park vctrl vdd 0 cpump
.ic v(vctrl)=0
xbias vctrl vbp istarve vdd 0 vbias
xwin vctrl vlow vhigh vguard vdd 0 vwin
xline ref_sq vctrl vbp band0 band1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17
+ tapbuf0 tapbuf1 tapbuf2 tapbuf3 tapbuf4 tapbuf5 tapbuf6 tapbuf7 tapbuf8 tapbuf9 tapbuf10 tapbuf11 tapbuf12 tapbuf13 tapbuf14 tapbuf15 tapbuf16 tapbuf17
+ pfdbuf0 pfdbuf1 pfdbuf2 pfdbuf3 pfdbuf4 pfdbuf5 pfdbuf6 pfdbuf7 pfdbuf8 pfdbuf9 pfdbuf10 pfdbuf11 pfdbuf12 pfdbuf13 pfdbuf14 pfdbuf15 pfdbuf16 pfdbuf17
+ vdd 0 vcdl
xsamp tapbuf0 tapbuf4 tapbuf5 tapbuf11 tapbuf15 tapbuf17 s4 s5 s11 s15 s17 vdd 0 tapsamp

* wire estimates, as in the top level
cwref ref_sq 0 6f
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
cwvctrl vctrl 0 30f
cwvbp vbp 0 30f
cwistarve istarve 0 10f
cwup up 0 4f
cwupb upb 0 4f
cwdn dn 0 4f
cwdnb dnb 0 4f
cwband0 band0 0 20f
cwband1 band1 0 20f
cwlow vlow 0 20f
cwhigh vhigh 0 20f
cwguard vguard 0 20f
cws4 s4 0 20f
cws5 s5 0 20f
cws11 s11 0 20f
cws15 s15 0 20f
cws17 s17 0 20f

* logic clock load
xclkp clk_buf clk_half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xclkn clk_buf clk_half 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cwhalf clk_half 0 20f

* reset from the SoC, asserted at 203 ns
* The ramp is written in 10 ps pieces. Each corner is a time point, and the bridge samples rst_n
* only at time points, so its falling edge reaches the controller within a few ps of the threshold.
vrst rst_src 0 pwl(0 {vdd} 203.00n {vdd} 203.01n {0.95*vdd} 203.02n {0.9*vdd} 203.03n {0.85*vdd}
+ 203.04n {0.8*vdd} 203.05n {0.75*vdd} 203.06n {0.7*vdd} 203.07n {0.65*vdd} 203.08n {0.6*vdd}
+ 203.09n {0.55*vdd} 203.10n {0.5*vdd} 203.11n {0.45*vdd} 203.12n {0.4*vdd} 203.13n {0.35*vdd}
+ 203.14n {0.3*vdd} 203.15n {0.25*vdd} 203.16n {0.2*vdd} 203.17n {0.15*vdd} 203.18n {0.1*vdd}
+ 203.19n {0.05*vdd} 203.20n 0)
rrst rst_src rst_n 1k
* wire estimate
crst_wire rst_n 0 5f

* register port, idle
vtie tie_src 0 0

* controller
* The library is the preset build in manual mode, band 0 (scripts/build_cosim.sh build/cosim fairtap_ctrl_manual 1 5),
* so park is low and arm rises at the first clk_half edge without any reset.
abridge_in [clk_half rst_n tie_src vlow vhigh vguard s4 s5 s11 s15 s17]
+ [clk_d rst_d tie_d vlow_d vhigh_d vguard_d s4_d s5_d s11_d s15_d s17_d] bridge_in
.model bridge_in adc_bridge in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p

actrl [vguard_d s17_d s15_d s11_d s5_d s4_d vhigh_d vlow_d tie_d tie_d tie_d tie_d tie_d tie_d tie_d tie_d tie_d tie_d tie_d rst_d clk_d]
+ [rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 cal_fail_d lock_d arm_d park_d band1_d band0_d] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/fairtap_ctrl_manual.so" delay=100p
abridge_out [arm_d park_d band1_d band0_d] [arm_l park_l band1_l band0_l] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* output buffers
* a pair of kit inverters on every control line, the second one sized for the band switch gates of the line
xarmp1 arm_b arm_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xarmn1 arm_b arm_l 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xarmp2 arm arm_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xarmn2 arm arm_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xparkp1 park_b park_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xparkn1 park_b park_l 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xparkp2 park park_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xparkn2 park park_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xband0p1 band0_b band0_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xband0n1 band0_b band0_l 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xband0p2 band0 band0_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xband0n2 band0 band0_b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xband1p1 band1_b band1_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xband1n1 band1_b band1_l 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xband1p2 band1 band1_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xband1n2 band1 band1_b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
cwpark park 0 20f
cwarm arm 0 20f

.option method=trap klu

.control
* probes that the measurements read
save rst_n park arm vctrl clk_half tap16

* time steps
* ngspice cuts trtol from 7 to 1 in a circuit with XSPICE devices. The park delay needs that
* around reset (with trtol 7 all through, signoff sim at typical on commit 2838f06 gave 375.8 ps
* instead of 367.5 ps), but neither the dead line before reset nor the live line after park does.
* The run pauses at 200 ns and at 206 ns, by which time park and arm have settled with the
* controller held in reset, and takes trtol 1 only between the two. Against trtol 1 all through
* (signoff sim at typical and fast, commit 2838f06), vctrl at 280 ns moved by 3 uV and 8 uV, and
* no other figure moved.
stop when time = 200n
stop when time = 206n
set xtrtol=7
tran 5p 281n 0 200p
if abs(time[length(time) - 1] - 200e-9) < 1e-15
  unset xtrtol
  resume
  if abs(time[length(time) - 1] - 206e-9) < 1e-15
    set xtrtol=7
    resume
  end
end

* reset to park
meas tran t_reset when v(rst_n)=0.9 fall=1
meas tran t_park when v(park)=0.9 rise=1 from=150n
meas tran t_arm when v(arm)=0.9 fall=1 from=150n
meas tran vctrl_end_v find v(vctrl) at=280n
let park_delay_ns = (t_park - t_reset)*1e9
let arm_delay_ns = (t_arm - t_reset)*1e9

* Edges are counted from the samples, because a failed meas would void the run.
let npts = length(time)
let last = npts - 1
let before = npts - 2
let clk_high = v(clk_half) gt 0.9
let clk_rise = clk_high[1,$&last] gt clk_high[0,$&before]
let tap_high = v(tap16) gt 0.9
let tap_rise = tap_high[1,$&last] gt tap_high[0,$&before]
let t_sample = time[1,$&last]

* window with the line dead and reset released
let window = (t_sample gt 40n) and (t_sample lt 200n)
let clk_half_edges = floor(mean(clk_rise and window)*length(window) + 0.5)
let tap16_edges = floor(mean(tap_rise and window)*length(window) + 0.5)

* clk_half edges between reset and park, which must be none
let until_park = (t_sample ge t_reset) and (t_sample le t_park)
let edges_before_park = floor(mean(clk_rise and until_park)*length(until_park) + 0.5)

print park_delay_ns
print arm_delay_ns
print clk_half_edges
print tap16_edges
print edges_before_park
.endc

.end
