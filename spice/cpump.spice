* cpump: replica-amplifier charge pump, band-scaled current, loop capacitor and park switch

* Down source and its mirror, one per band group. The group switch sits in the source and
* scales with the group's width, so every unit sees the same degeneration and the ratio holds.
* Units are w=1 l=1, long for matching between the output and replica copies.
.subckt cpump_sink out vbn nb0 nb1 band00 VDD VSS
* eleven units in every band
xa out vbn sa VSS sky130_fd_pr__nfet_01v8 w=11 l=1 as=3.19 ad=3.19 ps=22.58 pd=22.58
xga sa VDD VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 as=1.595 ad=1.595 ps=11.58 pd=11.58
* two units in bands 0 and 2
xb out vbn sb VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgb sb nb0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* seven units in bands 0 and 1
xc out vbn sc VSS sky130_fd_pr__nfet_01v8 w=7 l=1 as=2.03 ad=2.03 ps=14.58 pd=14.58
xgc sc nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58
* six units in band 0
xd out vbn sd VSS sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xgd sd band00 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
.ends cpump_sink

.subckt cpump up upb dn dnb istarve band0 band1 park vctrl VDD VSS

* band decode
* Units per band are 26, 18, 13 and 11 (1 : 0.69 : 0.50 : 0.42), sized within 5% of the inverse band
* delays of the schematic line before it was drawn, so that the pump current follows the band load
* down. The extracted line no longer gives that ratio. At typical Vlo its inverse band delays are
* 1 : 0.81 : 0.69 : 0.60 and its inverse delay gains 1 : 0.78 : 0.65 : 0.56, against pump currents
* of 1 : 0.69 : 0.48 : 0.41, so beta falls from 0.29 in band 0 to 0.21 in band 3 there (model bench
* at typical on the extracted line).
xi0p nb0 band0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xi0n nb0 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1p nb1 band1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xi1n nb1 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xo1p o1 band0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xo2p band00 band1 o1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xo1n band00 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xo2n band00 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* istarve diode
* Ten units, so band 0 runs at 2.6 times istarve, 40 uA at the 125 MHz lock in band 0 (0.964 V),
* which gives beta = Kd*Icp/Cf of 0.25 there (model bench at typical on the extracted line).
xdio istarve istarve sdio VSS sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsdio sdio VDD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58

* up sources
* Low-threshold PMOS keeps vpu high enough for the amplifier's output at 1.71 V.
* w=40 l=1 gives a low overdrive for the top of the window and keeps main and replica matched.
xpu nu vpu VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xpr nr vpu VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58

* output branch
* Each source is steered between vctrl and the replica node, so its drain stays near vctrl
* and neither charge sharing nor switch leakage reaches the loop capacitor.
* Switches at w=6. With PMOS w=2 and NMOS w=1 the down side's drain recovered slowly and a 150 ps
* pulse pair lost about 2 fC. At w=3 each drain node sat 110 to 200 mV off vctrl through its switch,
* so the switches' threshold mismatch moved the node at every steering. At w=6 the drops are 60 to
* 140 mV (typical), and with the detector's wider drive the nominal zero spreads over 7 ps of corners
* instead of 17 ps. The NMOS switches are at l=0.3, because the threshold difference of the down
* pair alone moved the zero by 9 ps in one mismatch sample at l=0.15 (slow) and by 5 ps at l=0.3.
xsu vctrl upb nu VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsuq vrep up nu VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsd vctrl dn nd VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsdq vrep dnb nd VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsink nd istarve nb0 nb1 band00 VDD VSS cpump_sink

* replica branch, switches always on, sized as the output switches so that vrep sees the same drops
xru vrep VSS nr VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xrd vrep VDD ndr VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 as=1.74 ad=1.74 ps=12.58 pd=12.58
xrsink ndr istarve nb0 nb1 band00 VDD VSS cpump_sink

* replica amplifier
* Low-threshold input pair, so the tail keeps its headroom with vctrl at 0.6 V.
* Four-unit tail, two fifths of istarve.
* Pair and loads at l=2 and eight times the area of l=1 devices, for less offset. An offset
* leaves vrep off vctrl, and each source's drain then shares charge with the loop capacitor
* whenever it is steered.
xat tail istarve VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xain1 amid vrep tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xain2 vpu vctrl tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
* Low-threshold loads at the current density of the up source, so amid sits at vpu and the
* pair has no systematic offset. The kit's standard PMOS here left the pair in triode at 1.2 V.
xald1 amid amid VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 as=1.74 ad=1.74 ps=12.58 pd=12.58
xald2 vpu amid VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 as=1.74 ad=1.74 ps=12.58 pd=12.58
* Miller capacitor across the up source, the only compensation of the replica loop
xcc vpu vrep sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* loop filter
* About 4.8 pF, for 5.5 pF on vctrl with the drawn line's gates (model bench at typical on the
* extracted line). With 7.8 pF the model bench read beta down to 0.055 at Vhi (slow, band 0), under
* the 0.082 that 1.5 MHz needs at 110 MHz. The largest beta sits at Vlo at the fast corner, so this
* value goes with vwin's Vlo at Vthn + 0.32 V.
xcf vctrl VSS sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5

* park
* w=4 for the pull from 0 V to near VDD within about 100 ns (w=2 took 120 ns to 95% at tt).
* The longer channel keeps its off leakage onto vctrl small when hot.
xpki parkb park VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xpkn parkb park VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpark vctrl parkb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends cpump
