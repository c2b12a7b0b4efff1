# vcdl and vcdl_stage: flat capacitance-only extraction of a drawn cell with parallel fingers merged, for simulation

proc fail {message} {
    puts stderr "vcdl_extract: $message"
    exit 1
}

# The cell comes from the environment, CELL=vcdl or CELL=vcdl_stage, and BUILD names the build folder
if {![info exists env(CELL)]} { fail "set CELL to vcdl or vcdl_stage" }
set cell $env(CELL)
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
set gds_in [file join $build gds $cell.gds]
set out_dir [file join $build extracted_own]
set netlist $cell.spice

# The benches instantiate the cell by position, so the header takes the schematic's port order
switch -- $cell {
    vcdl {
        set ports {ref_sq vctrl vbp band0 band1}
        foreach group {tap mid tapbuf pfdbuf} {
            set first [expr {$group eq "mid" ? 1 : 0}]
            for {set stage $first} {$stage < 18} {incr stage} {
                lappend ports $group$stage
            }
        }
        lappend ports VDD VSS
    }
    vcdl_stage {
        set ports {in mid out tapbuf pfdbuf vctrl vbp band0 band1 VDD VSS}
    }
    default { fail "no drawn cell $cell" }
}

if {[catch {
    crashbackups stop
    drc off
    file mkdir $out_dir
    gds read $gds_in
    if {[cellname list exists $cell] eq 0} { error "no cell $cell in $gds_in" }
    cd $out_dir
    file delete -force $netlist ${cell}_flat.spice

    # flattened first, as in the sign-off extraction
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do local
    extract do aliases
    extract no resistance
    extract all

    # Thresholds as in the sign-off extraction. Magic's own default cthresh of 2 fF would drop
    # more than half of the wiring, which is mostly small coupling terms.
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice merge none
    ext2spice -o ${cell}_flat.spice
} problem]} {
    fail $problem
}

set raw [open ${cell}_flat.spice r]
set lines [split [read $raw] "\n"]
close $raw

set index [lsearch -regexp $lines "^\\.subckt ${cell}_flat\\M"]
if {$index < 0} { fail "no .subckt ${cell}_flat in ${cell}_flat.spice" }
if {[llength [lindex $lines $index]] != 2 || [string match "+*" [lindex $lines $index+1]]} {
    fail "the flat cell has ports of its own"
}

# Finger merge
# ext2spice's own merge keeps one finger's junction areas times M, and whether that is an end
# finger or an inner one changes from stage to stage. We merge here and sum the areas instead.
set fingers [dict create]
set area [dict create]
set perimeter [dict create]
set mims {}
set capacitors {}
set ended 0
foreach line [lrange $lines $index+1 end] {
    if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} $line \
            -> drain gate source bulk model parameters]} {
        set values [dict create]
        foreach pair $parameters {
            lassign [split $pair =] name value
            dict set values [string tolower $name] $value
        }
        foreach name {w l ad as pd ps} {
            if {![dict exists $values $name]} { fail "no $name in: $line" }
        }
        if {[dict exists $values m]} { fail "a multiplier already in: $line" }
        set key [list $model $gate $bulk [lsort -dictionary [list $drain $source]] [dict get $values w] [dict get $values l]]
        dict incr fingers $key
        foreach {node area_name perimeter_name} [list $drain ad pd $source as ps] {
            set place [list $key $node]
            if {![dict exists $area $place]} {
                dict set area $place 0.0
                dict set perimeter $place 0.0
            }
            dict set area $place [expr {[dict get $area $place] + [dict get $values $area_name]}]
            dict set perimeter $place [expr {[dict get $perimeter $place] + [dict get $values $perimeter_name]}]
        }
    } elseif {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)(\s+\$ \*\*FLOATING)?$} $line -> first second value]} {
        # Magic appends a "$ **FLOATING" note to some capacitances to the substrate, dropped here.
        # A value printed as zero is below the output precision and is left out.
        if {$value eq "0"} { continue }
        lappend capacitors [list {*}[lsort -dictionary [list $first $second]] $value]
    } elseif {[regexp {^X\S*\s+(\S+\s+\S+\s+sky130_fd_pr__cap_mim\S*(\s+\S+=\S+)*)$} $line -> device]} {
        # The top plate comes first, so the nodes keep their order
        lappend mims $device
    } elseif {$line eq ".ends"} {
        set ended 1
        break
    } elseif {[string trim $line] ne "" && ![string match "\\**" $line]} {
        fail "unexpected line in ${cell}_flat.spice: $line"
    }
}
if {!$ended} { fail "no .ends in ${cell}_flat.spice" }

# Fixed order
# Magic writes the coupling capacitors in an order that changes from run to run, and ngspice
# numbers the nodes in the order it reads them, which moves the results by a few ps. Every
# element is therefore written sorted, with its own running number: merged transistors (drain
# and source in name order), MIM capacitors, then wiring capacitors (nodes in name order).
set devices {}
dict for {key number} $fingers {
    lassign $key model gate bulk pair width length
    lassign $pair drain source
    set ad [expr {[dict get $area [list $key $drain]] / $number}]
    set as [expr {[dict get $area [list $key $source]] / $number}]
    set pd [expr {[dict get $perimeter [list $key $drain]] / $number}]
    set ps [expr {[dict get $perimeter [list $key $source]] / $number}]
    set device [format "%s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%s l=%s" \
        $drain $gate $source $bulk $model $ad $pd $as $ps $width $length]
    # The kit draws a device's mismatch from mult, not from ngspice's m, so a merged device without
    # mult would carry one finger's mismatch for all of its fingers
    if {$number > 1} { append device " m=$number mult=$number" }
    lappend devices $device
}

set nodes [dict create]
set text {}
set count 0
foreach device [lsort -dictionary $devices] {
    lappend text "XM$count $device"
    incr count
    foreach node [lrange $device 0 3] { dict set nodes $node 1 }
}
set number 0
foreach device [lsort -dictionary $mims] {
    lappend text "XC$number $device"
    incr number
    foreach node [lrange $device 0 1] { dict set nodes $node 1 }
}
set number 0
foreach capacitor [lsort -dictionary $capacitors] {
    lappend text "C$number [join $capacitor]"
    incr number
    foreach node [lrange $capacitor 0 1] { dict set nodes $node 1 }
}
lappend text ".ends"

# Ports
foreach port $ports {
    if {![dict exists $nodes $port]} { fail "port $port is on no device or capacitor" }
}

set header ".subckt $cell"
set column 0
foreach port $ports {
    if {$column > 0 && $column % 16 == 0} { append header "\n+" }
    append header " $port"
    incr column
}

set temporary $netlist.part
set out [open $temporary w]
puts $out "* $cell, generated by layout/vcdl_extract.tcl: Magic, capacitance only, parallel fingers merged, sorted"
puts $out $header
puts $out [join $text "\n"]
close $out
file rename -force $temporary $netlist
puts "vcdl_extract: wrote $out_dir/$netlist ($count transistors, [llength $ports] ports)"
exit 0
