# vcdl: eighteen copies of one stage cell in a row, devices from the kit's Magic generators

set pitch 13.8
set height 10.73
set gds_out [file join [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}] gds vcdl.gds]

snap internal

# Drawing helpers, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc centred {x y half_width half_height} {
    box [expr {$x - $half_width}]um [expr {$y - $half_height}]um [expr {$x + $half_width}]um [expr {$y + $half_height}]um
}

proc mcon {x y} {
    centred $x $y 0.085 0.085
    sky130::mcon_draw
}

proc via1 {x y} {
    centred $x $y 0.13 0.13
    sky130::via1_draw
}

proc via2 {x y} {
    centred $x $y 0.14 0.14
    sky130::via2_draw
}

proc via3 {x y} {
    centred $x $y 0.16 0.16
    sky130::via3_draw
}

# Devices
# A transistor is placed by its channel: the first gate's left edge at x, and the diffusion's
# top (NMOS) or bottom (PMOS) edge on the row's line. Gate contacts face the channel between
# the rows, so NMOS take them on top and PMOS below.
set nmos_top 3.3
set pmos_bottom 5.845

proc transistor {model w l nf x} {
    global nmos_top pmos_bottom
    if {[string match *nfet* $model]} {
        set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 0 topc 1 botc 0]
        set gate nfet
    } else {
        set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 0 topc 0 botc 1]
        set gate pfet
    }
    set edit [cellname list self]
    load $cell
    box values -100000 -100000 100000 100000
    select clear
    select area $gate
    lassign [select bbox] left bottom right top
    select clear
    load $edit
    # select bbox answers in internal units of 5 nm
    set left [expr {$left * 0.005}]
    if {$gate eq "nfet"} {
        set dy [expr {$nmos_top - $top * 0.005}]
    } else {
        set dy [expr {$pmos_bottom - $bottom * 0.005}]
    }
    getcell $cell child 0 0 parent [expr {$x - $left}]um ${dy}um
}

# Stage cell
cellname create vcdl_stage
load vcdl_stage

set npad [expr {$nmos_top + 0.275}]
set ppad [expr {$pmos_bottom - 0.32}]
set ydrain_n 3.05
set ydrain_p [expr {$pmos_bottom + 0.3}]
set ylow 4.05
set yhigh 5.07

# rails, with substrate and well taps under them
rect m1 0 0 $pitch 0.48
rect m1 0 [expr {$height - 0.48}] $pitch $height
rect nwell 0 5.3 $pitch [expr {$height + 0.22}]
foreach x {2.0 5.15 8.6 11.4} {
    foreach {y contact diffusion} [list 0.24 psc psd [expr {$height - 0.24}] nsc nsd] {
        centred $x $y 0.085 0.085
        paint $contact
        centred $x $y 0.085 0.165
        paint li
        centred $x $y 0.205 0.205
        paint $diffusion
        mcon $x $y
    }
}

# control tracks on met3 across the channel, vctrl over the NMOS gate contacts and vbp under the PMOS ones
foreach {name y} [list vctrl $npad band0 4.225 band1 4.875 vbp $ppad] {
    rect m3 0 [expr {$y - 0.15}] $pitch [expr {$y + 0.15}]
    set track($name) $y
}

# NMOS row, diffusions from left to right: sn1 mn1 sw2 sw1 sn2 mn2 tn1 tn2 fn1 fn2
# The generator rounds a finger to 10 nm, so sn2 is 3 x 2.63 um against the schematic's 7.875 um.
transistor sky130_fd_pr__nfet_01v8 2.25 0.3 1 0.59
transistor sky130_fd_pr__nfet_01v8 1.26 0.15 1 2.46
transistor sky130_fd_pr__nfet_01v8 2 0.15 1 3.59
transistor sky130_fd_pr__nfet_01v8 1 0.15 1 4.72
transistor sky130_fd_pr__nfet_01v8 2.63 0.3 3 5.85
transistor sky130_fd_pr__nfet_01v8 2.52 0.15 1 8.31
transistor sky130_fd_pr__nfet_01v8 1.68 0.3 1 9.68
transistor sky130_fd_pr__nfet_01v8 1.68 0.15 1 10.96
transistor sky130_fd_pr__nfet_01v8 1.68 0.3 1 12.09
transistor sky130_fd_pr__nfet_01v8 1.68 0.15 1 13.37

# PMOS row: sp1 mp1 sp2 mp2 tp1 tp2 fp1 fp2, each inverter's pair on one gate column
# mp2 is two fingers of 3 um, because 6 um does not fit under the rail. Its diffusion keeps the
# minimum space to sp2's, and the tap buffers of both rows sit just far enough right to clear it
# (0.29 um from the next stage's diffusion). Its drain sits 0.115 um left of the tap column.
transistor sky130_fd_pr__pfet_01v8 3.96 0.3 2 0.59
transistor sky130_fd_pr__pfet_01v8 3 0.15 1 2.46
transistor sky130_fd_pr__pfet_01v8 3.96 0.3 7 3.46
transistor sky130_fd_pr__pfet_01v8 3 0.15 2 8.175
transistor sky130_fd_pr__pfet_01v8 3.36 0.3 1 9.68
transistor sky130_fd_pr__pfet_01v8 3.36 0.15 1 10.96
transistor sky130_fd_pr__pfet_01v8 3.36 0.3 1 12.09
transistor sky130_fd_pr__pfet_01v8 3.36 0.15 1 13.37

# At this pitch the generator puts the second finger's gate contact on top. A poly bar joins that
# gate to the first finger's contact below the diffusion, so mid reaches both from the channel.
rect poly 8.085 5.36 8.805 5.715
# the unused top contact, grown to met1's minimum area
rect m1 8.585 9.05 8.875 9.35

# Band capacitors over the NMOS row, bottom plate contacts up. Magic wants any other met3
# 1.34 um from a MiM cap, so the plates keep clear of the vctrl track and of mid's via stack.
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l 2]
set ycap 0.745
foreach x {5.4 9.0 12.6} {
    getcell $mim 270 child 0 0 parent ${x}um ${ycap}um
}

# sources to the rails
foreach {x bottom} {0.445 1.05  3.445 1.3  4.575 2.3  5.705 0.675  6.885 0.675  9.535 1.62  10.815 1.62  11.945 1.62  13.225 1.62} {
    rect m1 [expr {$x - 0.115}] 0.48 [expr {$x + 0.115}] $bottom
}
foreach {x top} {0.445 9.805  1.625 9.805  3.315 9.805  4.495 9.805  5.675 9.805  6.855 9.805  9.535 9.205  10.815 9.205  11.945 9.205  13.225 9.205} {
    rect m1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] [expr {$height - 0.48}]
}

# gate pads grown to met1's minimum area, away from the diffusion
foreach x {0.74 2.535 3.665 4.795 6.0 6.59 7.18 8.385 9.83 11.035 12.24 13.445} {
    rect m1 [expr {$x - 0.145}] [expr {$npad - 0.115}] [expr {$x + 0.145}] [expr {$npad + 0.175}]
}
foreach x {0.74 1.33 2.535 3.61 4.2 4.79 5.38 5.97 6.56 7.15 8.385 9.83 11.035 12.24 13.445} {
    rect m1 [expr {$x - 0.145}] [expr {$ppad - 0.175}] [expr {$x + 0.145}] [expr {$ppad + 0.115}]
}

# starve and switch gates to their tracks
rect li 5.835 [expr {$npad - 0.085}] 7.345 [expr {$npad + 0.085}]
rect li 0.575 [expr {$ppad - 0.085}] 1.495 [expr {$ppad + 0.085}]
rect li 3.445 [expr {$ppad - 0.085}] 7.315 [expr {$ppad + 0.085}]
foreach x {0.74 6.0} {
    via1 $x $npad
    via2 $x $npad
}
foreach {x name} {3.665 band1  4.795 band0} {
    via1 $x $npad
    rect m2 [expr {$x - 0.08}] $npad [expr {$x + 0.08}] $track($name)
    via2 $x $track($name)
}
foreach x {0.74 4.2} {
    via1 $x $ppad
    via2 $x $ppad
}

# starve device drains to the switch sources
rect m1 1.035 3.0 2.315 3.2
foreach x {6.295 7.475 8.165} { via1 $x 2.5 }
rect m2 6.295 2.42 8.165 2.58
foreach x {1.035 2.315} { via1 $x 7.2 }
rect m2 1.035 7.12 2.315 7.28
foreach x {3.905 5.085 6.265 7.445 8.01} { via1 $x 7.6 }
rect m2 3.905 7.52 8.01 7.68
# mp2's outer source crosses the tap column on met3
via1 8.97 7.6
foreach x {8.01 8.97} { via2 $x 7.6 }
rect m3 7.86 7.45 9.12 7.75

# gate columns from NMOS pad to PMOS pad: in, mid, tap, tapb, tap, pfdb
foreach x {2.535 8.385 9.83 11.035 12.24 13.445} {
    rect li [expr {$x - 0.085}] [expr {$npad - 0.085}] [expr {$x + 0.085}] [expr {$ppad + 0.085}]
}

# drain columns on met2: mid, tap, tapb, tapbuf, pfdb and pfdbuf; the four outputs go on to the pins at the top edge
foreach {x top} [list 2.755 $height  8.605 $height  10.125 $ydrain_p  11.255 $height  12.535 $ydrain_p  13.665 $height] {
    set bottom $ydrain_n
    if {$x == 2.755} {
        set bottom 2.7
    } else {
        via1 $x $ydrain_n
    }
    if {$x == 8.605} {
        via1 8.49 $ydrain_p
    } else {
        via1 $x $ydrain_p
    }
    rect m2 [expr {$x - 0.08}] $bottom [expr {$x + 0.08}] $top
}

# local runs on met1: mid, tapb and pfdb low in the channel, the input and the tap high
rect m1 2.755 [expr {$ylow - 0.1}] 8.385 [expr {$ylow + 0.1}]
rect m1 10.125 [expr {$ylow - 0.1}] 11.035 [expr {$ylow + 0.1}]
rect m1 12.535 [expr {$ylow - 0.1}] 13.445 [expr {$ylow + 0.1}]
rect m1 0 [expr {$yhigh - 0.1}] 2.535 [expr {$yhigh + 0.1}]
rect m1 8.605 [expr {$yhigh - 0.1}] $pitch [expr {$yhigh + 0.1}]
foreach x {2.755 10.125 12.535} { via1 $x $ylow }
via1 8.605 $yhigh
foreach x {8.385 11.035 13.445} { mcon $x $ylow }
foreach x {2.535 9.83 12.24} { mcon $x $yhigh }

# band capacitor top plates to mid on met4, from a via stack on mn1's drain
via1 2.755 2.7
via2 2.755 2.7
via3 2.755 2.7
rect m3 2.505 2.45 3.005 2.95
rect m4 2.59 -0.135 2.92 2.86
rect m4 2.59 -0.135 12.6 0.165

# bottom plates: bot1 straight down to sw1, bot2 along met2 to sw2, and the two bot2 plates joined on met4
via1 5.015 2.45
rect m2 4.935 1.8 5.095 2.45
via2 5.015 1.8
via1 3.885 1.45
rect m2 3.805 1.27 8.05 1.45
via2 8.05 1.35
rect m4 10.14 2.175 11.46 2.655

# Line
cellname create vcdl
load vcdl
for {set stage 0} {$stage < 18} {incr stage} {
    getcell vcdl_stage child 0 0 parent [expr {$stage * $pitch}]um 0um
}

# Ports, each on a piece of metal drawn in this cell
proc port {layer name x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}
port m1 ref_sq 0 [expr {$yhigh - 0.1}] 0.4 [expr {$yhigh + 0.1}]
foreach name {vctrl band0 band1 vbp} {
    port m3 $name 0 [expr {$track($name) - 0.15}] 0.4 [expr {$track($name) + 0.15}]
}
port m1 VSS 0 0 0.4 0.48
port m1 VDD 0 [expr {$height - 0.48}] 0.4 $height
for {set stage 0} {$stage < 18} {incr stage} {
    set x0 [expr {$stage * $pitch}]
    foreach {name dx} {mid 2.755 tap 8.605 tapbuf 11.255 pfdbuf 13.665} {
        if {$name eq "mid" && $stage == 0} { continue }
        set x [expr {$x0 + $dx}]
        port m2 $name$stage [expr {$x - 0.08}] [expr {$height - 0.5}] [expr {$x + 0.08}] $height
    }
}

file mkdir [file dirname $gds_out]
gds write $gds_out

# The stage alone, with its own ports labelled, for benches that build a short line of stages.
# Its labels go on only after the line is written, so the line's nets keep their top-level names.
load vcdl_stage
port m1 in 0 [expr {$yhigh - 0.1}] 0.4 [expr {$yhigh + 0.1}]
foreach name {vctrl band0 band1 vbp} {
    port m3 $name 0 [expr {$track($name) - 0.15}] 0.4 [expr {$track($name) + 0.15}]
}
port m1 VSS 0 0 0.4 0.48
port m1 VDD 0 [expr {$height - 0.48}] 0.4 $height
foreach {name x} {mid 2.755 out 8.605 tapbuf 11.255 pfdbuf 13.665} {
    port m2 $name [expr {$x - 0.08}] [expr {$height - 0.5}] [expr {$x + 0.08}] $height
}
gds write [file join [file dirname $gds_out] vcdl_stage.gds]
quit -noprompt
