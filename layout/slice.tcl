set root [file dirname [file dirname [file normalize [info script]]]]

# NETLIST
# Every X element of the schematic is flattened to a device with block-prefixed nets (XAMP.G1).
# Other elements, such as the estimated parasitic capacitors, are not drawn.
proc read_cells {files} {
    set cells [dict create]
    foreach file $files {
        set handle [open $file]
        set current ""
        foreach line [split [read $handle] \n] {
            set line [string trim [lindex [split $line {$}] 0]]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set words [regexp -all -inline {\S+} $line]
            switch -- [string tolower [lindex $words 0]] {
                .subckt { set current [lindex $words 1]
                          dict set cells $current ports [lrange $words 2 end]
                          dict set cells $current elements {} }
                .ends   { set current "" }
                default { if {$current ne ""} { dict with cells $current { lappend elements $words } } }
            }
        }
        close $handle
    }
    return $cells
}

proc flatten {cells cell prefix nets} {
    set devices {}
    foreach words [dict get $cells $cell elements] {
        set name [lindex $words 0]
        if {[string toupper [string index $name 0]] ne "X"} continue
        set params [dict create]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set mapped {}
        foreach node [lrange $nodes 0 end-1] {
            if {[dict exists $nets $node]} {
                lappend mapped [dict get $nets $node]
            } else {
                lappend mapped $prefix$node
            }
        }
        if {[dict exists $cells $model]} {
            lappend devices {*}[flatten $cells $model $prefix$name. \
                    [dict create {*}[join [lmap port [dict get $cells $model ports] net $mapped {list $port $net}]]]]
        } else {
            lappend devices [list $prefix$name $model $mapped $params]
        }
    }
    return $devices
}

set cells [read_cells [lmap name {sampler amp latch slice} {file join $root cells $name.spice}]]
set ports [dict get $cells slice ports]
set devices [dict create]
foreach device [flatten $cells slice "" [dict create {*}[join [lmap port $ports {list $port $port}]]]] {
    lassign $device name model nets params
    dict set devices $name [list $model $nets $params]
}

# FLOORPLAN
# Nfets and the MIM capacitors sit in the lower row, pfets in the upper row, and every net runs on one
# metal3 track of the channel between them. Nfet pins rise on metal2 and pfet pins drop on metal4, so the
# two rows never compete for a column. Matched legs are split into equal units and interleaved.
set split {
    XAMP.XN1B 6 XAMP.XN2B 4 XAMP.XN3B 4
    XAMP.XH2B 4 XAMP.XP2B 4 XAMP.XH3B 4 XAMP.XP3B 4
}

proc block {prefix names} { lmap name $names {expr {$prefix eq "" ? $name : "$prefix.$name"}} }

set lower [concat \
    DUMMY \
    [block "" {XNO0 XNO1 XNO2 XNO3 XNOT XNOB XNOC XNO4 XNO5 XNO6 XNO7 XNO8 XNO9}] \
    [block XSAMP {XNINV XNIN XNDUM XNREF}] \
    [block XAMP {XC1 XC2 XC3}] \
    DUMMY [block XAMP {XD1 XS1 XK1 XF1B XF1A XF1B XN1B XN1A XN1B XN1B XN1A XN1B XN1B XN1A XN1B}] DUMMY \
    [block XAMP {XD2 XS2 XK2 XF2A XF2B XN2B XN2A XN2B XN2B XN2A XN2B}] DUMMY \
    [block XAMP {XD3 XS3 XK3 XF3A XF3B XN3B XN3A XN3B XN3B XN3A XN3B}] DUMMY \
    [block XAMP {XNPDI XNEA XNEB XNENI XND1I XND2I XND3I}] \
    [block XLAT {XFI XNI XNJ XFJ XKA XNA XMA XMT XMB XNB XN1A XN1B XN2A XN2B XN3B XNPD}] \
    DUMMY]

set upper [concat \
    DUMMY \
    [block "" {XPO0 XPO1 XPO2 XPO3 XPOT XPOB XPOC XPO4 XPO5 XPO6 XPO7 XPO8 XPO9}] \
    [block XSAMP {XPINV XPIN XPREF XPDUM XPREF XPIN}] \
    DUMMY [block XAMP {XH1B XH1A XH1B XH1B XH1A XH1B XP1B XP1A XP1B XP1B XP1A XP1B}] DUMMY \
    [block XAMP {XH2B XH2A XH2B XH2B XH2A XH2B XP2B XP2A XP2B XP2B XP2A XP2B}] DUMMY \
    [block XAMP {XH3B XH3A XH3B XH3B XH3A XH3B XP3B XP3A XP3B XP3B XP3A XP3B}] DUMMY \
    [block XAMP {XPPDI XPEA XPEB XPENI XPD1I XPD2I XPD3I}] \
    [block XLAT {XHI XPI XPJ XHJ XKB XRSA XRA XPA XPB XRB XRSB XP1A XP1B XP2A XP2B XP3B XPPD}] \
    DUMMY]

set contact_offset 0.75 ;# source and drain contacts from the gate centre
set ring_width [expr {2 * $contact_offset + 1.14}]
set ring_gap 0.5        ;# wells of neighbours overlap
set pitch 0.7           ;# metal3 tracks

# DRAWING HELPERS
# With drawing off the procedures only record where each pin will be, to plan the channel.
set drawing 0

proc um {value} { format %.3fum [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} return
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {type x y} {
    if {!$::drawing} return
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $type]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${type}_draw
}

proc generate {model name x y params} {
    if {!$::drawing} return
    set p [sky130::${model}_defaults]
    foreach {key value} $params { dict set p $key $value }
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$model $name {*}$p
}

proc pin {net kind x y} {
    global pins
    dict lappend pins $net [list $kind $x $y]
}

# Both poly contacts are drawn so that the device sits in the middle of its guard ring. The spare one
# gets a metal1 pad, because the generator leaves too little metal1 on it for the area rule.
# The ring lies on the row's rail, which ties it through a contact at its centre.
proc fet {name model w l x rail nets} {
    global contact_offset ring_width
    set upper [string match *pfet* $model]
    set poly_offset [expr {$upper ? 0.32 : 0.275}]
    set height [expr {$w + 2 * $poly_offset + 1.02}]
    set y [expr {$upper ? $rail - $height : $rail}]
    generate $model $name $x $y [list w $w l $l gate_to_diffcont [expr {$contact_offset - $l / 2.0}]]

    set centre_x [expr {$x + $ring_width / 2.0}]
    set centre_y [expr {$y + $height / 2.0}]
    set side [expr {$upper ? -1 : 1}]
    set kind [expr {$upper ? "p" : "n"}]
    lassign $nets drain gate source
    pin $drain $kind [expr {$centre_x - $contact_offset}] [expr {$centre_y + $side * ($w / 2.0 - 0.13)}]
    pin $source $kind [expr {$centre_x + $contact_offset}] [expr {$centre_y + $side * ($w / 2.0 - 0.13)}]
    pin $gate $kind $centre_x [expr {$centre_y + $side * ($w / 2.0 + $poly_offset)}]
    set spare_y [expr {$centre_y - $side * ($w / 2.0 + $poly_offset)}]
    rect m1 [expr {$centre_x - 0.18}] [expr {$spare_y - 0.13}] [expr {$centre_x + 0.18}] [expr {$spare_y + 0.13}]
    via mcon $centre_x $rail
    return $height
}

# The bottom plate is reached on metal3 beside the MIM. The top plate climbs on metal4 and drops to
# metal2 1.34 um clear of the MIM, the spacing that unrelated metal3 needs.
proc mim {name w l x base nets} {
    generate sky130_fd_pr__cap_mim_m3_1 $name $x $base [list w $w l $l]
    lassign $nets top bottom
    set right [expr {$x + $w + 0.4}]
    set top_edge [expr {$base + $l + 0.4}]
    set centre_x [expr {$x + 0.2 + $w / 2.0}]
    pin $bottom c [expr {$right + 0.38}] [expr {$top_edge - 0.6}]
    set drop [expr {$top_edge + 1.6}]
    rect m4 [expr {$centre_x - 0.2}] [expr {$base + 0.2 + $l / 2.0}] [expr {$centre_x + 0.2}] $drop
    via via3 $centre_x $drop
    rect m3 [expr {$centre_x - 0.21}] [expr {$drop - 0.3}] [expr {$centre_x + 0.21}] [expr {$drop + 0.3}]
    pin $top c $centre_x $drop
    return [list [expr {$w + 1.86}] [expr {$l + 2.4}]]
}

# PLACEMENT
# A DUMMY is a minimum device with every terminal on the row's rail.
proc parts {name} {
    global devices split
    lassign [dict get $devices $name] model nets params
    if {[string match *cap_mim* $model]} { return 1 }
    if {[dict exists $split $name]} { return [dict get $split $name] }
    return [expr {int(ceil([dict get $params w] / 5.0))}]
}

proc place {lower_rail upper_rail} {
    global lower upper devices ring_width ring_gap pins
    set pins [dict create]
    set placed [dict create]
    set extents {}
    set unit 0
    foreach row {lower upper} rail [list $lower_rail $upper_rail] supply {VSS VDD} {
        set nfet [expr {$row eq "lower"}]
        set x 2.0
        set start $x
        set extent 0.0
        foreach name [set $row] {
            incr unit
            if {$name eq "DUMMY"} {
                set model [expr {$nfet ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
                set height [fet dummy_$unit $model 0.42 0.15 $x $rail [list $supply $supply $supply]]
                set x [expr {$x + $ring_width + $ring_gap}]
                set extent [expr {max($extent, $height)}]
                continue
            }
            lassign [dict get $devices $name] model nets params
            set w [dict get $params w]
            set l [dict get $params l]
            set cell [string map {. _} $name]_$unit
            dict incr placed $name
            if {[string match *cap_mim* $model]} {
                lassign [mim $cell $w $l [expr {$x + 1.0}] $rail $nets] width height
                set x [expr {$x + 1.0 + $width + 1.5}]
                set extent [expr {max($extent, $height)}]
                continue
            }
            if {[lindex $nets 3] ne $supply} { error "$name has its body on [lindex $nets 3]" }
            set height [fet $cell $model [expr {round($w / [parts $name] * 100.0) / 100.0}] $l $x $rail [lrange $nets 0 2]]
            set x [expr {$x + $ring_width + $ring_gap}]
            set extent [expr {max($extent, $height)}]
        }
        # Rail and its drop to the supply track
        rect m1 [expr {$start - 1.6}] [expr {$rail - 0.2}] [expr {$x - $ring_gap}] [expr {$rail + 0.2}]
        pin $supply [expr {$nfet ? "n" : "p"}] [expr {$start - 1.3}] $rail
        lappend extents $extent
        dict set ::row_end $row [expr {$x - $ring_gap}]
    }
    foreach name [dict keys $devices] {
        set count [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
        if {$count != [parts $name]} { error "$name is placed $count times, not [parts $name]" }
    }
    return $extents
}

# CHANNEL
# Nets whose spans leave half a micron between them share a track.
proc plan_tracks {} {
    global pins
    set spans {}
    dict for {net list} $pins {
        set xs [lmap p $list {lindex $p 1}]
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        set middle [expr {($left + $right) / 2.0}]
        lappend spans [list $net [expr {min($left - 0.21, $middle - 0.5)}] [expr {max($right + 0.21, $middle + 0.5)}]]
    }
    set ends {}
    set tracks [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + 0.5 > $left} { incr index }
        if {$index == [llength $ends]} { lappend ends $right } else { lset ends $index $right }
        dict set tracks $net [list $index $left $right]
    }
    return [list [llength $ends] $tracks]
}

set drawing 0
lassign [place 0.0 0.0] lower_extent upper_extent
lassign [plan_tracks] track_count tracks
set channel [expr {$lower_extent + 1.5}]
set upper_rail [expr {$channel + ($track_count - 1) * $pitch + 1.5 + $upper_extent + 0.3}]

cellname rename (UNNAMED) slice
snap internal
drc off
set drawing 1
place 0.0 $upper_rail

# WIRING
dict for {net list} $pins {
    lassign [dict get $tracks $net] index left right
    set y [expr {$channel + $index * $pitch}]
    rect m3 $left [expr {$y - 0.17}] $right [expr {$y + 0.17}]
    foreach p $list {
        lassign $p kind x pin_y
        switch $kind {
            n { via via1 $x $pin_y
                rect m2 [expr {$x - 0.1}] $pin_y [expr {$x + 0.1}] $y
                via via2 $x $y }
            c { via via2 $x $pin_y
                rect m2 [expr {$x - 0.1}] $pin_y [expr {$x + 0.1}] $y
                via via2 $x $y }
            p { via via1 $x $pin_y
                via via2 $x $pin_y
                via via3 $x $pin_y
                rect m3 [expr {$x - 0.21}] [expr {$pin_y - 0.3}] [expr {$x + 0.21}] [expr {$pin_y + 0.3}]
                rect m4 [expr {$x - 0.15}] $pin_y [expr {$x + 0.15}] $y
                via via3 $x $y }
        }
    }
}

# The pfet wells are merged into one.
set well_bottom [expr {$upper_rail - $upper_extent - 0.3}]
rect nwell 0.0 $well_bottom [expr {[dict get $row_end upper] + 0.3}] [expr {$upper_rail + 0.3}]

# PORTS
# Supplies are labelled on their rails, every other port on its track.
set index 0
foreach port $ports {
    incr index
    if {$port eq "VSS" || $port eq "VDD"} {
        set y [expr {$port eq "VSS" ? 0.0 : $upper_rail}]
        box values [um 0.5] [um [expr {$y - 0.2}]] [um 1.0] [um [expr {$y + 0.2}]]
        label $port c m1
    } else {
        lassign [dict get $tracks $port] track left right
        set y [expr {$channel + $track * $pitch}]
        box values [um $left] [um [expr {$y - 0.15}]] [um [expr {$left + 0.4}]] [um [expr {$y + 0.15}]]
        label $port c m3
    }
    port make $index
}

select top cell
puts "slice: [format %.2f [expr {[magic::i2u [box width]]}]] x [format %.2f [expr {[magic::i2u [box height]]}]] um"

# Generated cells land in the working folder, which must be build/layout.
writeall force
quit -noprompt
