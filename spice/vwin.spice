* vwin: window comparator on vctrl with threshold-referenced limits

.subckt vwin vctrl vlow vhigh vguard VDD VSS

* window references
* A diode of the starve device's type at about 9 uA sits about 0.32 V above its threshold and gives vlo_ref.
* The step resistors add about 0.23 V on the same current for vhi_ref, so both limits move with the threshold.
* The diode is longer than a starve device (l=0.45 against 0.3) to lift Vlo from Vthn + 0.25 V. At 0.25 V the
* fast corner's beta at Vlo reached 0.34, over the 0.302 that 8 MHz allows at 140 MHz, while Vhi sets the
* slow corner's smallest beta and stays where it was.
* xhigh_po at w=0.35: l=9.4 is about 69 kohm and l=4.3 about 32 kohm
xrtop VDD vhi_ref VSS sky130_fd_pr__res_xhigh_po w=0.35 l=9.4
* The band search accepts a band only above vgd_ref, about 40 mV over Vlo, so a lock point
* keeps room for supply and temperature drift before vlow drops lock.
* A 5% supply rise with 50 C of heating after lock moved a lock point down by up to 19 mV against Vlo
* (typical, band 0, -23 C and 1.71 V to 27 C and 1.80 V; 17 mV in band 3), 16 mV at slow and 13 mV at
* fast. The guard is 36 to 45 mV at the three corners, so it covers that about twice. A 50 mV guard
* left band 1 only 8.6% of band 0's range to take over at the slow corner.
xrstep vhi_ref vgd_ref VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.6
xrguard vgd_ref vlo_ref VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.6
* minimum width keeps the reference current low
xdref vlo_ref vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* low comparator
* vctrl drives the diode side of the mirror. With vctrl on the output side, a vctrl near VDD would raise
* the tail and leave the output stuck above the next stage's threshold.
* tail and second-stage load at twice the reference length, about half its current
xltail ltail vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* low-threshold input pair so the tail keeps headroom with vlo_ref at 0.85 V, l=0.5 for offset
xlin1 ld1 vctrl ltail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlin2 lo1 vlo_ref ltail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* mirror load at l=0.5 for offset
xlld ld1 ld1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlmr lo1 ld1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* second stage PMOS wide enough to beat its load when lo1 sits at the raised tail
xlcsp lo2 lo1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlcsn lo2 vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* output inverters, minimum size
xlip1 lo3 lo2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xlin3 lo3 lo2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlip2 vlow lo3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xlin4 vlow lo3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* guard comparator, sizes as the low one
xgtail gtail vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgin1 gd1 vctrl gtail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgin2 go1 vgd_ref gtail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgld gd1 gd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmr go1 gd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgcsp go2 go1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgcsn go2 vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgip1 go3 go2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xgin3 go3 go2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgip2 vguard go3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xgin4 vguard go3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* high comparator, sizes as the low one
* one output inverter, because vhigh is the complement of the second-stage output
xhtail htail vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhin1 hd1 vctrl htail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhin2 ho1 vhi_ref htail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhld hd1 hd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhmr ho1 hd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhcsp ho2 ho1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xhcsn ho2 vlo_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhip1 vhigh ho2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xhin3 vhigh ho2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends vwin
