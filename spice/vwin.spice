* vwin: window comparator on vctrl with threshold-referenced limits

.subckt vwin vctrl vlow vhigh vguard VDD VSS

* window references
* A diode of the starve device's type at about 9 uA sits about 0.32 V above its threshold and gives vlo_ref.
* The step resistors add about 0.23 V on the same current for vhi_ref, so both limits move with the threshold.
* The diode is longer than a starve device (l=0.45 against 0.3) to lift Vlo from Vthn + 0.25 V. At 0.25 V the
* fast corner's beta at Vlo reached 0.34, over the 0.302 that 8 MHz allows at 140 MHz, while Vhi sets the
* slow corner's smallest beta and stays where it was.
* xhigh_po at w=0.35 and l=9.4, about 69 kohm
xrtop VDD vhi_ref VSS sky130_fd_pr__res_xhigh_po w=0.35 l=9.4
* The band search accepts a band only above vgd_ref, about 40 mV over Vlo, so a lock point
* keeps room for supply and temperature drift before vlow drops lock.
* A 5% supply rise with 50 C of heating after lock moved a lock point down by up to 19 mV against Vlo
* (typical, band 0, -23 C and 1.71 V to 27 C and 1.80 V; 17 mV in band 3), 16 mV at slow and 13 mV at
* fast. The guard is 36 to 45 mV at the three corners with nominal devices, so it covers that about
* twice, and mismatch moves it by about 7 mV rms. A 50 mV guard left band 1 only 8.6% of band 0's
* range to take over at the slow corner.
* The guard and step resistors are wide so that the guard's height above Vlo holds under mismatch
* (1 mV rms from the resistors, against 4 mV at w=0.35).
xrstep vhi_ref vgd_ref VSS sky130_fd_pr__res_xhigh_po w=0.69 l=6.05
xrguard vgd_ref vlo_ref VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.85
* reference diode, four strings of four
* One minimum diode moved all three limits by 16 mV rms. Sixteen units of its length in four series
* strings move them by 4 mV rms at the same current, and keep the trip points of the single diode
* within 0.6 mV at the three corners. One long device of the same W/L missed them by 20 to 28 mV.
xdref0_0 vlo_ref vlo_ref dn0_1 VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref0_1 dn0_1 vlo_ref dn0_2 VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref0_2 dn0_2 vlo_ref dn0_3 VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref0_3 dn0_3 vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref1_0 vlo_ref vlo_ref dn1_1 VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref1_1 dn1_1 vlo_ref dn1_2 VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref1_2 dn1_2 vlo_ref dn1_3 VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref1_3 dn1_3 vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref2_0 vlo_ref vlo_ref dn2_1 VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref2_1 dn2_1 vlo_ref dn2_2 VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref2_2 dn2_2 vlo_ref dn2_3 VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref2_3 dn2_3 vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref3_0 vlo_ref vlo_ref dn3_1 VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref3_1 dn3_1 vlo_ref dn3_2 VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref3_2 dn3_2 vlo_ref dn3_3 VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57
xdref3_3 dn3_3 vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.495 l=0.45 as=0.1435 ad=0.1435 ps=1.57 pd=1.57

* low comparator
* vctrl drives the diode side of the mirror. With vctrl on the output side, a vctrl near VDD would raise
* the tail and leave the output stuck above the next stage's threshold.
* tail and second-stage load at twice the diode unit's length, about half the reference current
xltail ltail vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* low-threshold input pair so the tail keeps headroom with vlo_ref at 0.85 V
* The pair and its mirror load are sized for offset: 4.3 mV rms at the input against 12 mV at w=1 l=0.5.
* Their gates add about 50 fF to vctrl, and the comparator answers a 20 mV step in 11 to 18 ns.
xlin1 ld1 vctrl ltail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlin2 lo1 vlo_ref ltail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* mirror load
xlld ld1 ld1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlmr lo1 ld1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* second stage PMOS wide enough to beat its load when lo1 sits at the raised tail, l=0.3 to follow the load
xlcsp lo2 lo1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlcsn lo2 vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* output inverters, minimum size
xlip1 lo3 lo2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xlin3 lo3 lo2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlip2 vlow lo3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xlin4 vlow lo3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* guard comparator, sizes as the low one
xgtail gtail vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgin1 gd1 vctrl gtail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgin2 go1 vgd_ref gtail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgld gd1 gd1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgmr go1 gd1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgcsp go2 go1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgcsn go2 vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgip1 go3 go2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xgin3 go3 go2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgip2 vguard go3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xgin4 vguard go3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* high comparator, sizes as the low one
* one output inverter, because vhigh is the complement of the second-stage output
xhtail htail vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhin1 hd1 vctrl htail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xhin2 ho1 vhi_ref htail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xhld hd1 hd1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xhmr ho1 hd1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xhcsp ho2 ho1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xhcsn ho2 vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhip1 vhigh ho2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xhin3 vhigh ho2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends vwin
