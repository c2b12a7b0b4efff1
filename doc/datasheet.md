# fairtap datasheet

fairtap turns a 110 to 140 MHz reference into four clock phases at four times its
frequency, 90 degrees apart, and delivers them to four lanes on a 200 um pitch. Sixteen
current-starved stages form a delay line that the loop holds at exactly one reference
period, so each tap lags the previous one by T/16 (500 ps at 125 MHz). Tap p rises at
p·T/16, and four pulse-set, pulse-reset latches turn the taps into the phases: taps p,
p+4, p+8 and p+12 set phase p, and taps p+2, p+6, p+10 and p+14 reset it. Because the
line never closes on itself, a stage's timing error leaves with the next reference edge
instead of accumulating as in a ring oscillator.

Every figure below names the run that made it. All come from schematic simulation in
ngspice of the blocks in `spice/`, with junction areas and estimated wire loads; none
comes from an extracted layout or from the model, which are not built yet.

## Operation

The line's delay falls as vctrl rises. vwin makes its own window, Vlo = Vthn + 0.25 V and
Vhi = Vthn + 0.55 V, from a diode-connected copy of the starve device, so the window follows
the NMOS threshold over process and temperature. Two band bits switch one and two units of
MIM capacitance onto the first inverter of every stage. Band 0 is the fastest.

The detector compares tap 16 with the next reference edge as seen at tap 0, through two
identical buffers (pfdbuf0 and pfdbuf16). Its reset passes through two starved inverters on
vctrl and vbp, so the up and down pulses follow the stage delay across corners. An arming
flip-flop clocked by tap 8 releases both detector flip-flops together, which pairs the
edges correctly for any line delay below two periods. The pump's down current is a copy of
the line's starve current (istarve) scaled by band, and a replica amplifier makes the up
current equal at the present vctrl. This keeps the per-cycle loop gain beta = Kd·Icp/Cf
nearly the same in every band. The loop filter is one 7.8 pF MIM capacitor.

The controller runs from clk_half, which divides the squared reference, so it keeps
running whatever the line does. Reset raises park, which pulls vctrl to VDD (the shortest
delay), and clears arm, both without a clock edge. In manual mode the band comes from CTRL
and the detector is armed without parking. The band search and lock detection are not in
this version.

## Pins

| Pin | Direction | Description |
|---|---|---|
| ref_in | in | Reference clock, 110 to 140 MHz |
| lane0_ph0 … lane3_ph3 | out | Sampler clock inputs of the four lanes, four phases each |
| band0, band1 | in | Band select, from the controller |
| park | in | Pulls vctrl to VDD, from the controller |
| arm | in | Enables the detector, from the controller |
| clk_half | out | Reference divided by two, the controller's clock |
| vlow, vhigh | out | vctrl below Vlo, above Vhi |
| s4, s6, s10, s15, s17 | out | Taps 4, 6, 10, 15 and 17 sampled at tap 0 |
| VDD, VSS | supply | 1.8 V ± 5% |

## Registers

The register port (addr[1:0], wdata[7:0], we, rdata[7:0]) is synchronous to clk_half.

| Address | Name | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 auto_relock, 2 manual, 4:3 manual_band, 5 restart (self-clearing) |
| 1 | STATUS | 0 lock, 1 lol_sticky, 2 cal_fail, 4:3 band, 7:5 state (0 idle, 1 park, 2 trial, 3 manual) |
| 2 | LOCKCFG | 4:0 lock_count (reset 31), 7:5 unlock_count (reset 3) |
| 3 | ID | 0xD1 |

RESULTS
