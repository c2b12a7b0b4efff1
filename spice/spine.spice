* spine: four matched repeater trunks with a tap per lane
.subckt spine ph0 ph1 ph2 ph3
+ lane0_ph0 lane0_ph1 lane0_ph2 lane0_ph3 lane1_ph0 lane1_ph1 lane1_ph2 lane1_ph3 lane2_ph0 lane2_ph1 lane2_ph2 lane2_ph3 lane3_ph0 lane3_ph1 lane3_ph2 lane3_ph3
+ VDD VSS

* Wire estimates are met3 at 0.16 ohm/um and 0.2 fF/um, one pi section per 100 um.
* Lane L taps its trunk at 200*(L+1) um through a 50 um stub.
* Both stages of every repeater carry the same load per micron of their own width, so that the
* duty cycle holds as the p and n strengths move apart with temperature and supply.

* trunk 0 root repeater
xr0p1 in0 ph0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 as=1.102 ad=1.102 ps=8.18 pd=8.18 $ p/n ratio for equal rise and fall
xr0n1 in0 ph0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ doubled for matching, because this pair set most of a trunk's skew spread
xr0p2 t0_0 in0 VDD VDD sky130_fd_pr__pfet_01v8 w=19 l=0.15 as=5.51 ad=5.51 ps=38.58 pd=38.58 $ about 130 fF of wire and lanes, as much load per micron as the first stage drives
xr0n2 t0_0 in0 VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 as=2.088 ad=2.088 ps=14.98 pd=14.98 $ with equal effort in both stages, a change of p against n strength moves rise and fall alike; p/n centres the lanes' duty

* trunk 0 wire, 0 to 400 um (wire estimate)
cw0_0a t0_0 VSS 10f
rw0_0 t0_0 t0_1 16
cw0_0b t0_1 VSS 10f
cw0_1a t0_1 VSS 10f
rw0_1 t0_1 t0_2 16
cw0_1b t0_2 VSS 10f
cw0_2a t0_2 VSS 10f
rw0_2 t0_2 t0_3 16
cw0_2b t0_3 VSS 10f
cw0_3a t0_3 VSS 10f
rw0_3 t0_3 t0_4 16
cw0_3b t0_4 VSS 10f

* trunk 0 mid repeater at 400 um
xm0p1 m0 t0_4 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 as=2.088 ad=2.088 ps=14.98 pd=14.98 $ doubled for matching, as the root input
xm0n1 m0 t0_4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ about two samplers of load on the trunk
xm0p2 t0_4r m0 VDD VDD sky130_fd_pr__pfet_01v8 w=19 l=0.15 as=5.51 ad=5.51 ps=38.58 pd=38.58 $ about 120 fF of wire and lanes, equal effort as in the root
xm0n2 t0_4r m0 VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 as=1.885 ad=1.885 ps=13.58 pd=13.58 $ p/n trimmed so lanes 2 and 3 match lanes 0 and 1

* trunk 0 wire, 400 to 800 um (wire estimate)
cw0_4a t0_4r VSS 10f
rw0_4 t0_4r t0_5 16
cw0_4b t0_5 VSS 10f
cw0_5a t0_5 VSS 10f
rw0_5 t0_5 t0_6 16
cw0_5b t0_6 VSS 10f
cw0_6a t0_6 VSS 10f
rw0_6 t0_6 t0_7 16
cw0_6b t0_7 VSS 10f
cw0_7a t0_7 VSS 10f
rw0_7 t0_7 t0_8 16
cw0_7b t0_8 VSS 10f

* trunk 0 lane 0 stub (wire estimate) and sampler clock input
cs0_0a t0_2 VSS 5f
rs0_0 t0_2 lane0_ph0 8
cs0_0b lane0_ph0 VSS 5f
xs0_0p1 ck0_0 lane0_ph0 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ with the nmos about 10 fF of gate
xs0_0n1 ck0_0 lane0_ph0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as a small sampler clock input
xs0_0p2 ckb0_0 ck0_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ second inverter of the pair, minimum
xs0_0n2 ckb0_0 ck0_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 0 lane 1 stub (wire estimate) and sampler clock input
cs0_1a t0_4 VSS 5f
rs0_1 t0_4 lane1_ph0 8
cs0_1b lane1_ph0 VSS 5f
xs0_1p1 ck0_1 lane1_ph0 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs0_1n1 ck0_1 lane1_ph0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs0_1p2 ckb0_1 ck0_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs0_1n2 ckb0_1 ck0_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 0 lane 2 stub (wire estimate) and sampler clock input
cs0_2a t0_6 VSS 5f
rs0_2 t0_6 lane2_ph0 8
cs0_2b lane2_ph0 VSS 5f
xs0_2p1 ck0_2 lane2_ph0 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs0_2n1 ck0_2 lane2_ph0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs0_2p2 ckb0_2 ck0_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs0_2n2 ckb0_2 ck0_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 0 lane 3 stub (wire estimate) and sampler clock input
cs0_3a t0_8 VSS 5f
rs0_3 t0_8 lane3_ph0 8
cs0_3b lane3_ph0 VSS 5f
xs0_3p1 ck0_3 lane3_ph0 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs0_3n1 ck0_3 lane3_ph0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs0_3p2 ckb0_3 ck0_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs0_3n2 ckb0_3 ck0_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 1 root repeater, as trunk 0
xr1p1 in1 ph1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 as=1.102 ad=1.102 ps=8.18 pd=8.18
xr1n1 in1 ph1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xr1p2 t1_0 in1 VDD VDD sky130_fd_pr__pfet_01v8 w=19 l=0.15 as=5.51 ad=5.51 ps=38.58 pd=38.58
xr1n2 t1_0 in1 VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 as=2.088 ad=2.088 ps=14.98 pd=14.98

* trunk 1 wire, 0 to 400 um (wire estimate)
cw1_0a t1_0 VSS 10f
rw1_0 t1_0 t1_1 16
cw1_0b t1_1 VSS 10f
cw1_1a t1_1 VSS 10f
rw1_1 t1_1 t1_2 16
cw1_1b t1_2 VSS 10f
cw1_2a t1_2 VSS 10f
rw1_2 t1_2 t1_3 16
cw1_2b t1_3 VSS 10f
cw1_3a t1_3 VSS 10f
rw1_3 t1_3 t1_4 16
cw1_3b t1_4 VSS 10f

* trunk 1 mid repeater at 400 um, as trunk 0
xm1p1 m1 t1_4 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 as=2.088 ad=2.088 ps=14.98 pd=14.98
xm1n1 m1 t1_4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 as=0.812 ad=0.812 ps=6.18 pd=6.18
xm1p2 t1_4r m1 VDD VDD sky130_fd_pr__pfet_01v8 w=19 l=0.15 as=5.51 ad=5.51 ps=38.58 pd=38.58
xm1n2 t1_4r m1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 as=1.885 ad=1.885 ps=13.58 pd=13.58

* trunk 1 wire, 400 to 800 um (wire estimate)
cw1_4a t1_4r VSS 10f
rw1_4 t1_4r t1_5 16
cw1_4b t1_5 VSS 10f
cw1_5a t1_5 VSS 10f
rw1_5 t1_5 t1_6 16
cw1_5b t1_6 VSS 10f
cw1_6a t1_6 VSS 10f
rw1_6 t1_6 t1_7 16
cw1_6b t1_7 VSS 10f
cw1_7a t1_7 VSS 10f
rw1_7 t1_7 t1_8 16
cw1_7b t1_8 VSS 10f

* trunk 1 lane 0 stub (wire estimate) and sampler clock input
cs1_0a t1_2 VSS 5f
rs1_0 t1_2 lane0_ph1 8
cs1_0b lane0_ph1 VSS 5f
xs1_0p1 ck1_0 lane0_ph1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs1_0n1 ck1_0 lane0_ph1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs1_0p2 ckb1_0 ck1_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs1_0n2 ckb1_0 ck1_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 1 lane 1 stub (wire estimate) and sampler clock input
cs1_1a t1_4 VSS 5f
rs1_1 t1_4 lane1_ph1 8
cs1_1b lane1_ph1 VSS 5f
xs1_1p1 ck1_1 lane1_ph1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs1_1n1 ck1_1 lane1_ph1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs1_1p2 ckb1_1 ck1_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs1_1n2 ckb1_1 ck1_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 1 lane 2 stub (wire estimate) and sampler clock input
cs1_2a t1_6 VSS 5f
rs1_2 t1_6 lane2_ph1 8
cs1_2b lane2_ph1 VSS 5f
xs1_2p1 ck1_2 lane2_ph1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs1_2n1 ck1_2 lane2_ph1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs1_2p2 ckb1_2 ck1_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs1_2n2 ckb1_2 ck1_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 1 lane 3 stub (wire estimate) and sampler clock input
cs1_3a t1_8 VSS 5f
rs1_3 t1_8 lane3_ph1 8
cs1_3b lane3_ph1 VSS 5f
xs1_3p1 ck1_3 lane3_ph1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs1_3n1 ck1_3 lane3_ph1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs1_3p2 ckb1_3 ck1_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs1_3n2 ckb1_3 ck1_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 2 root repeater, as trunk 0
xr2p1 in2 ph2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 as=1.102 ad=1.102 ps=8.18 pd=8.18
xr2n1 in2 ph2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xr2p2 t2_0 in2 VDD VDD sky130_fd_pr__pfet_01v8 w=19 l=0.15 as=5.51 ad=5.51 ps=38.58 pd=38.58
xr2n2 t2_0 in2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 as=2.088 ad=2.088 ps=14.98 pd=14.98

* trunk 2 wire, 0 to 400 um (wire estimate)
cw2_0a t2_0 VSS 10f
rw2_0 t2_0 t2_1 16
cw2_0b t2_1 VSS 10f
cw2_1a t2_1 VSS 10f
rw2_1 t2_1 t2_2 16
cw2_1b t2_2 VSS 10f
cw2_2a t2_2 VSS 10f
rw2_2 t2_2 t2_3 16
cw2_2b t2_3 VSS 10f
cw2_3a t2_3 VSS 10f
rw2_3 t2_3 t2_4 16
cw2_3b t2_4 VSS 10f

* trunk 2 mid repeater at 400 um, as trunk 0
xm2p1 m2 t2_4 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 as=2.088 ad=2.088 ps=14.98 pd=14.98
xm2n1 m2 t2_4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 as=0.812 ad=0.812 ps=6.18 pd=6.18
xm2p2 t2_4r m2 VDD VDD sky130_fd_pr__pfet_01v8 w=19 l=0.15 as=5.51 ad=5.51 ps=38.58 pd=38.58
xm2n2 t2_4r m2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 as=1.885 ad=1.885 ps=13.58 pd=13.58

* trunk 2 wire, 400 to 800 um (wire estimate)
cw2_4a t2_4r VSS 10f
rw2_4 t2_4r t2_5 16
cw2_4b t2_5 VSS 10f
cw2_5a t2_5 VSS 10f
rw2_5 t2_5 t2_6 16
cw2_5b t2_6 VSS 10f
cw2_6a t2_6 VSS 10f
rw2_6 t2_6 t2_7 16
cw2_6b t2_7 VSS 10f
cw2_7a t2_7 VSS 10f
rw2_7 t2_7 t2_8 16
cw2_7b t2_8 VSS 10f

* trunk 2 lane 0 stub (wire estimate) and sampler clock input
cs2_0a t2_2 VSS 5f
rs2_0 t2_2 lane0_ph2 8
cs2_0b lane0_ph2 VSS 5f
xs2_0p1 ck2_0 lane0_ph2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs2_0n1 ck2_0 lane0_ph2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs2_0p2 ckb2_0 ck2_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs2_0n2 ckb2_0 ck2_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 2 lane 1 stub (wire estimate) and sampler clock input
cs2_1a t2_4 VSS 5f
rs2_1 t2_4 lane1_ph2 8
cs2_1b lane1_ph2 VSS 5f
xs2_1p1 ck2_1 lane1_ph2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs2_1n1 ck2_1 lane1_ph2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs2_1p2 ckb2_1 ck2_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs2_1n2 ckb2_1 ck2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 2 lane 2 stub (wire estimate) and sampler clock input
cs2_2a t2_6 VSS 5f
rs2_2 t2_6 lane2_ph2 8
cs2_2b lane2_ph2 VSS 5f
xs2_2p1 ck2_2 lane2_ph2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs2_2n1 ck2_2 lane2_ph2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs2_2p2 ckb2_2 ck2_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs2_2n2 ckb2_2 ck2_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 2 lane 3 stub (wire estimate) and sampler clock input
cs2_3a t2_8 VSS 5f
rs2_3 t2_8 lane3_ph2 8
cs2_3b lane3_ph2 VSS 5f
xs2_3p1 ck2_3 lane3_ph2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs2_3n1 ck2_3 lane3_ph2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs2_3p2 ckb2_3 ck2_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs2_3n2 ckb2_3 ck2_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 3 root repeater, as trunk 0
xr3p1 in3 ph3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 as=1.102 ad=1.102 ps=8.18 pd=8.18
xr3n1 in3 ph3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xr3p2 t3_0 in3 VDD VDD sky130_fd_pr__pfet_01v8 w=19 l=0.15 as=5.51 ad=5.51 ps=38.58 pd=38.58
xr3n2 t3_0 in3 VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 as=2.088 ad=2.088 ps=14.98 pd=14.98

* trunk 3 wire, 0 to 400 um (wire estimate)
cw3_0a t3_0 VSS 10f
rw3_0 t3_0 t3_1 16
cw3_0b t3_1 VSS 10f
cw3_1a t3_1 VSS 10f
rw3_1 t3_1 t3_2 16
cw3_1b t3_2 VSS 10f
cw3_2a t3_2 VSS 10f
rw3_2 t3_2 t3_3 16
cw3_2b t3_3 VSS 10f
cw3_3a t3_3 VSS 10f
rw3_3 t3_3 t3_4 16
cw3_3b t3_4 VSS 10f

* trunk 3 mid repeater at 400 um, as trunk 0
xm3p1 m3 t3_4 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 as=2.088 ad=2.088 ps=14.98 pd=14.98
xm3n1 m3 t3_4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 as=0.812 ad=0.812 ps=6.18 pd=6.18
xm3p2 t3_4r m3 VDD VDD sky130_fd_pr__pfet_01v8 w=19 l=0.15 as=5.51 ad=5.51 ps=38.58 pd=38.58
xm3n2 t3_4r m3 VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 as=1.885 ad=1.885 ps=13.58 pd=13.58

* trunk 3 wire, 400 to 800 um (wire estimate)
cw3_4a t3_4r VSS 10f
rw3_4 t3_4r t3_5 16
cw3_4b t3_5 VSS 10f
cw3_5a t3_5 VSS 10f
rw3_5 t3_5 t3_6 16
cw3_5b t3_6 VSS 10f
cw3_6a t3_6 VSS 10f
rw3_6 t3_6 t3_7 16
cw3_6b t3_7 VSS 10f
cw3_7a t3_7 VSS 10f
rw3_7 t3_7 t3_8 16
cw3_7b t3_8 VSS 10f

* trunk 3 lane 0 stub (wire estimate) and sampler clock input
cs3_0a t3_2 VSS 5f
rs3_0 t3_2 lane0_ph3 8
cs3_0b lane0_ph3 VSS 5f
xs3_0p1 ck3_0 lane0_ph3 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs3_0n1 ck3_0 lane0_ph3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs3_0p2 ckb3_0 ck3_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs3_0n2 ckb3_0 ck3_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 3 lane 1 stub (wire estimate) and sampler clock input
cs3_1a t3_4 VSS 5f
rs3_1 t3_4 lane1_ph3 8
cs3_1b lane1_ph3 VSS 5f
xs3_1p1 ck3_1 lane1_ph3 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs3_1n1 ck3_1 lane1_ph3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs3_1p2 ckb3_1 ck3_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs3_1n2 ckb3_1 ck3_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 3 lane 2 stub (wire estimate) and sampler clock input
cs3_2a t3_6 VSS 5f
rs3_2 t3_6 lane2_ph3 8
cs3_2b lane2_ph3 VSS 5f
xs3_2p1 ck3_2 lane2_ph3 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs3_2n1 ck3_2 lane2_ph3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs3_2p2 ckb3_2 ck3_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs3_2n2 ckb3_2 ck3_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trunk 3 lane 3 stub (wire estimate) and sampler clock input
cs3_3a t3_8 VSS 5f
rs3_3 t3_8 lane3_ph3 8
cs3_3b lane3_ph3 VSS 5f
xs3_3p1 ck3_3 lane3_ph3 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs3_3n1 ck3_3 lane3_ph3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs3_3p2 ckb3_3 ck3_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs3_3n2 ckb3_3 ck3_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends spine
