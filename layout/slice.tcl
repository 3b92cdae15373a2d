set root [file dirname [file dirname [file normalize [info script]]]]

# One Magic session draws the slice and, alone, the sampler and the gate driver that the offset bench
# also instantiates (fourteen more samplers, one driver), so that the generated device cells have unique
# names; then it writes them all into the working folder, which must be build/layout.
if {![info exists drawing_each]} {
    set drawing_each 1
    foreach top {slice sampler trk_driver} {
        unset -nocomplain reach
        source [info script]
    }
    writeall force
    quit -noprompt
}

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

set cells [read_cells [lmap name {sampler amp latch slice trk_driver} {file join $root cells $name.spice}]]
set ports [dict get $cells $top ports]
set devices [dict create]
foreach device [flatten $cells $top "" [dict create {*}[join [lmap port $ports {list $port $port}]]]] {
    lassign $device name model nets params
    dict set devices $name [list $model $nets $params]
}

# FLOORPLAN
# Nfets and the MIM capacitors sit in the lower row, pfets in the upper row, and every net runs on one
# metal3 track of the channel between them. Nfet pins rise on metal2 and pfet pins drop on metal4, so the
# two rows never compete for a column. Matched legs are split into equal units and interleaved.
proc block {prefix names} { lmap name $names {expr {$prefix eq "" ? $name : "$prefix.$name"}} }

# The nets that hold a sample or an auto-zeroed gate are quiet nets, and high nets sit beside them in a
# pfet; see CHANNEL. Wide devices stand their contacts farther from the gate; see DRAWING HELPERS.
switch $top {
slice {
set split {
    XAMP.XN1B 6 XAMP.XN2B 4 XAMP.XN3B 4
    XAMP.XH2B 4 XAMP.XP2B 4 XAMP.XH3B 4 XAMP.XP3B 4
    XSAMP.XPIN 1 XSAMP.XPREF 1
}
# The sampler's pfet gates stay whole: in two units, XPIN put two TRKP lines beside the plate against one
# TRKN line in XNIN, and XPREF two CMPB lines against one CMPL line.

set lower [concat \
    DUMMY \
    [block "" {XNO0 XNO1 XNO2 XNO3 XNOT XNOB XNOC XNO4 XNO5 XNO6 XNO6 XNO7 XNO8 XNO9}] \
    [block XSAMP {XNINV XNIN XNDUM XNREF}] \
    [block XAMP {XC1 XC2 XC3}] \
    DUMMY [block XAMP {XD1 XS1 XK1 XF1B XF1A XF1B XN1B XN1A XN1B XN1B XN1A XN1B XN1B XN1A XN1B}] DUMMY \
    [block XAMP {XD2 XS2 XK2 XF2A XF2B XN2B XN2A XN2B XN2B XN2A XN2B}] DUMMY \
    [block XAMP {XD3 XS3 XK3 XF3A XF3B XN3B XN3A XN3B XN3B XN3A XN3B}] DUMMY \
    [block XAMP {XNPDI XNEA XNEB XNENI XND1I XND2I XND3I}] \
    [block XLAT {XFR XNR XKR XNL XRSA XRA XNA XNB XRB XRSB XN1A XN1B XN2A XN2B XNPD}] \
    DUMMY]

set upper [concat \
    DUMMY \
    [block "" {XPO0 XPO1 XPO2 XPO3 XPOT XPOB XPOC XPO4 XPO4 XPO5 XPO5 XPO6 XPO6 XPO6 XPO6 XPO7 XPO8 XPO8 XPO9 XPO9}] \
    [block XSAMP {XPINV XPIN XPDUM XPREF}] \
    DUMMY [block XAMP {XH1B XH1A XH1B XH1B XH1A XH1B XP1B XP1A XP1B XP1B XP1A XP1B}] DUMMY \
    [block XAMP {XH2B XH2A XH2B XH2B XH2A XH2B XP2B XP2A XP2B XP2B XP2A XP2B}] DUMMY \
    [block XAMP {XH3B XH3A XH3B XH3B XH3A XH3B XP3B XP3A XP3B XP3B XP3A XP3B}] DUMMY \
    [block XAMP {XPPDI XPEA XPEB XPENI XPD1I XPD2I XPD3I}] \
    [block XLAT {XHR XPR XPL XPA XMA XMT XMT XMB XPB XP1A XP1B XP2A XP2B XPPD}] \
    DUMMY]

set wide {
    XAMP.XP1A XAMP.XP1B XAMP.XN1A XAMP.XN1B XAMP.XP2A XAMP.XP2B XAMP.XN2A XAMP.XN2B
    XAMP.XP3A XAMP.XP3B XAMP.XN3A XAMP.XN3B
    XAMP.XS1 XAMP.XD1 XAMP.XS2 XAMP.XD2 XAMP.XS3 XAMP.XD3
    XSAMP.XNIN XSAMP.XPIN XSAMP.XNDUM XSAMP.XPDUM XSAMP.XNREF XSAMP.XPREF
    XLAT.XMA XLAT.XMB XLAT.XPA XLAT.XPB XLAT.XNA XLAT.XNB
}
set quiet {PLATE XAMP.G1 XAMP.G2 XAMP.G3 XLAT.QA XLAT.QB}
set high {TRKP TRKN XSAMP.CMPB XAMP.O1 XAMP.O2 X3}
}
sampler {
set split {XPIN 1 XPREF 1}
set lower {DUMMY XNINV XNIN XNDUM XNREF DUMMY}
set upper {DUMMY XPINV XPIN XPDUM XPREF DUMMY}
set wide {XNIN XPIN XNDUM XPDUM XNREF XPREF}
set quiet {OUT}
set high {TRKP TRKN CMPB}
}
trk_driver {
set split {}
set lower {DUMMY XNCB XNG1 XNG2 XNPS XNSA XNN1 XNX1 XNX2 XNP1 XNN2 XNX3 XNX4 XNP2 XNN3 XNN3 XNP3 XNP3 DUMMY}
set upper {DUMMY XPCB XPG1 XPG2 XPPS XPSA XPN1 XPX1 XPX2 XPP1 XPN2 XPN2 XPX3 XPX4 XPP2 XPP2
           XPN3 XPN3 XPN3 XPN3 XPP3 XPP3 XPP3 XPP3 DUMMY}
set wide {}
set quiet {}
set high {}
}
default { error "no floorplan for $top" }
}

set contact_offset 0.75 ;# source and drain contacts from the gate centre
# A device's gate line runs between its drain and source lines. In the amplifier's inverters, 0.75 um
# let the gate and drain lines of one stage couple 11 to 12 fF, which the stage's gain multiplies
# (Miller). In the sampler's gates and in the feedback switches and their dummies, the gate lines couple
# their edges onto the plate and the stage inputs, each fF moving the trip point by 9 to 23 mV in the
# extracted slice. These devices stand their contacts 1.5 um from the gate.
set wide_offset 1.5
proc offset {name} { expr {$name in $::wide ? $::wide_offset : $::contact_offset} }
proc ring_width {name} { expr {2 * [offset $name] + 1.14} }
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
proc fet {name model w l x rail nets {contact_offset 0.75}} {
    set ring_width [expr {2 * $contact_offset + 1.14}]
    set upper [string match *pfet* $model]
    set poly_offset [expr {$upper ? 0.32 : 0.275}]
    set height [expr {$w + 2 * $poly_offset + 1.02}]
    # Every device abuts the channel, so that its pin lines are short whatever its width; its ring
    # reaches the row's rail on a metal1 strap. While the channel is planned, the reach is not known.
    set kind [expr {$upper ? "p" : "n"}]
    set reach [expr {[info exists ::reach($kind)] ? $::reach($kind) : $height}]
    set y [expr {$upper ? $rail - $reach : $rail + $reach - $height}]
    set edge [expr {$upper ? $y + $height : $y}]
    generate $model $name $x $y [list w $w l $l gate_to_diffcont [expr {$contact_offset - $l / 2.0}]]

    set centre_x [expr {$x + $ring_width / 2.0}]
    set centre_y [expr {$y + $height / 2.0}]
    set side [expr {$upper ? -1 : 1}]
    lassign $nets drain gate source
    set pin_y [expr {$centre_y + $side * ($w / 2.0 - 0.13)}]
    pin $drain $kind [expr {$centre_x - $contact_offset}] $pin_y
    if {$drain eq $source && $drain ni {VSS VDD}} {
        # A charge-cancelling dummy has its source and drain on the net that it balances. Only the drain
        # climbs to the channel, and a metal2 strap on the side away from the gate joins the source, so that
        # the gate line runs beside one line of that net, as in the switch that the dummy balances.
        via via1 [expr {$centre_x + $contact_offset}] $pin_y
        set strap_y [expr {$pin_y - $side * 0.085}]
        rect m2 [expr {$centre_x - $contact_offset}] [expr {$strap_y - 0.1}] \
                [expr {$centre_x + $contact_offset}] [expr {$strap_y + 0.1}]
    } else {
        pin $source $kind [expr {$centre_x + $contact_offset}] $pin_y
    }
    pin $gate $kind $centre_x [expr {$centre_y + $side * ($w / 2.0 + $poly_offset)}]
    set spare_y [expr {$centre_y - $side * ($w / 2.0 + $poly_offset)}]
    rect m1 [expr {$centre_x - 0.18}] [expr {$spare_y - 0.13}] [expr {$centre_x + 0.18}] [expr {$spare_y + 0.13}]
    rect m1 [expr {$centre_x - 0.2}] [expr {min($rail, $edge) - 0.2}] [expr {$centre_x + 0.2}] [expr {max($rail, $edge) + 0.2}]
    via mcon $centre_x $edge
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
    global lower upper devices ring_gap pins
    set pins [dict create]
    set ::gaps_lower {}
    set ::gaps_upper {}
    set placed [dict create]
    set extents {}
    set unit 0
    foreach row {lower upper} rail [list $lower_rail $upper_rail] supply {VSS VDD} {
        set nfet [expr {$row eq "lower"}]
        set x 2.0
        set start $x
        set extent 0.0
        set previous ""
        foreach name [set $row] {
            incr unit
            # Between two transistors of a row the channel's metal2 (nfets) and metal4 (pfets) are free: a
            # shield drops to the rail there, and a quiet net's two tracks meet there.
            set mim [expr {$name ne "DUMMY" && [string match *cap_mim* [lindex [dict get $devices $name] 0]]}]
            if {$previous eq "fet" && !$mim} { lappend ::gaps_$row [expr {$x - $ring_gap / 2.0}] }
            set previous [expr {$mim ? "mim" : "fet"}]
            if {$name eq "DUMMY"} {
                set model [expr {$nfet ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
                set height [fet dummy_$unit $model 0.42 0.15 $x $rail [list $supply $supply $supply]]
                set x [expr {$x + [ring_width DUMMY] + $ring_gap}]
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
            set height [fet $cell $model [expr {round($w / [parts $name] * 100.0) / 100.0}] $l $x $rail \
                    [lrange $nets 0 2] [offset $name]]
            set x [expr {$x + [ring_width $name] + $ring_gap}]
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
# The nets that hold a sample or an auto-zeroed gate are quiet nets. Each has two tracks of its own, one
# at the bottom of the channel for its nfet and MIM pins and one at the top for its pfet pins, each between
# VSS shield tracks, so that no switching line runs beside it on metal3 and none of its pin lines crosses
# the channel. One metal4 line between two pfets joins the two tracks. In the first drawing each switching
# line that crossed a stage input left 0.3 to 0.4 fF on it, and after the stage's release that charge stays.
# The latch's two nodes are kept apart the same way: they coupled 14 fF in the first drawing, which the
# rising node drove into the other against the regeneration.
# Other nets whose spans leave half a micron between them share a track.
# The nets that sit beside a quiet net in a pfet (the sampler's gate lines beside the plate, each stage's
# output beside its gate) take the tracks just under the top quiet block, so that they too run beside the
# quiet net only from the pfet row to the channel's top.

# The two tracks meet at the gap between pfets nearest the middle of the net's pins; both tracks reach it.
proc split_quiet {} {
    global pins quiet joints
    set joints [dict create]
    foreach net $quiet {
        set xs [lmap p [dict get $pins $net] {lindex $p 1}]
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set free [lmap gap $::gaps_upper {expr {$gap in [dict values $joints] ? [continue] : $gap}}]
        set x [lindex $free 0]
        foreach gap $free { if {abs($gap - $middle) < abs($x - $middle)} { set x $gap } }
        dict set joints $net $x
        set low [list [list j $x 0.0]]
        set top [list [list j $x 0.0]]
        foreach p [dict get $pins $net] { lappend [expr {[lindex $p 0] eq "p" ? "top" : "low"}] $p }
        dict set pins $net $low
        dict set pins $net/top $top
    }
}

proc span {net} {
    set xs [lmap p [dict get $::pins $net] {lindex $p 1}]
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    set middle [expr {($left + $right) / 2.0}]
    list [expr {min($left - 0.21, $middle - 0.5)}] [expr {max($right + 0.21, $middle + 0.5)}]
}

proc plan_tracks {} {
    global pins quiet high
    set tracks [dict create]
    set shields {}
    set index [quiet_block $quiet 0 tracks shields]
    set spans {}
    set top {}
    dict for {net list} $pins {
        if {$net in $quiet || [string match */top $net]} continue
        lappend [expr {$net in $high ? "top" : "spans"}] [concat $net [span $net]]
    }
    set ends [lrepeat $index 1e9]
    share ends $spans tracks 0
    share ends $top tracks [llength $ends]
    set count [quiet_block [lmap net $quiet {set net $net/top}] [llength $ends] tracks shields]
    return [list $count $tracks $shields]
}

# Quiet tracks alternate with shields from track first; returns the next free track.
proc quiet_block {nets index tracks_name shields_name} {
    upvar $tracks_name tracks $shields_name shields
    if {[llength $nets] == 0} { return $index }
    set below {}
    foreach net $nets {
        set here [span $net]
        lappend shields [concat $index [shield_span $below $here]]
        dict set tracks $net [concat [incr index] $here]
        incr index
        set below $here
    }
    lappend shields [concat $index [shield_span $below {}]]
    return [incr index]
}

# Each span takes the lowest track from first that is free along it.
proc share {ends_name spans tracks_name first} {
    upvar $ends_name ends $tracks_name tracks
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set index $first
        while {$index < [llength $ends] && [lindex $ends $index] + 0.5 > $left} { incr index }
        if {$index == [llength $ends]} { lappend ends $right } else { lset ends $index $right }
        dict set tracks $net [list $index $left $right]
    }
}

# A shield covers the quiet tracks on both sides of it and reaches the rail at the first and last gap
# between nfets inside its span.
proc shield_span {a b} {
    set ends [concat $a $b]
    set left [tcl::mathfunc::min {*}[lmap {l r} $ends {set l}]]
    set right [tcl::mathfunc::max {*}[lmap {l r} $ends {set r}]]
    list $left $right
}

set drawing 0
lassign [place 0.0 0.0] lower_extent upper_extent
split_quiet
lassign [plan_tracks] track_count tracks shields
set channel [expr {$lower_extent + 1.5}]
set upper_rail [expr {$channel + ($track_count - 1) * $pitch + 1.5 + $upper_extent + 0.3}]

load $top
snap internal
drc off
set drawing 1
set reach(n) $lower_extent
set reach(p) $upper_extent
place 0.0 $upper_rail
split_quiet

# WIRING
dict for {net list} $pins {
    lassign [dict get $tracks $net] index left right
    set y [expr {$channel + $index * $pitch}]
    rect m3 $left [expr {$y - 0.17}] $right [expr {$y + 0.17}]
    foreach p $list {
        lassign $p kind x pin_y
        switch $kind {
            j {}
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

foreach shield $shields {
    lassign $shield index left right
    set y [expr {$channel + $index * $pitch}]
    set ties [lmap gap $::gaps_lower {expr {$gap > $left + 0.3 && $gap < $right - 0.3 ? $gap : [continue]}}]
    if {[llength $ties] == 0} {
        # A short shield reaches to the nearest gap between nfets.
        set middle [expr {($left + $right) / 2.0}]
        set gap [lindex $::gaps_lower 0]
        foreach x $::gaps_lower { if {abs($x - $middle) < abs($gap - $middle)} { set gap $x } }
        set left [expr {min($left, $gap - 0.5)}]
        set right [expr {max($right, $gap + 0.5)}]
        set ties [list $gap]
    }
    rect m3 $left [expr {$y - 0.17}] $right [expr {$y + 0.17}]
    foreach x [list [lindex $ties 0] [lindex $ties end]] {
        via via1 $x 0.0
        rect m2 [expr {$x - 0.1}] 0.0 [expr {$x + 0.1}] $y
        via via2 $x $y
    }
}

# Each quiet net's two tracks meet on metal4 at its joint.
foreach net $quiet {
    lassign [dict get $tracks $net] low_index
    lassign [dict get $tracks $net/top] top_index
    set x [dict get $joints $net]
    set low_y [expr {$channel + $low_index * $pitch}]
    set top_y [expr {$channel + $top_index * $pitch}]
    via via3 $x $low_y
    rect m4 [expr {$x - 0.15}] $low_y [expr {$x + 0.15}] $top_y
    via via3 $x $top_y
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
    } elseif {![dict exists $tracks $port]} {
        # A port that the cell leaves unconnected is labelled on a metal3 pad of its own under the channel.
        set y [expr {$channel - 0.75}]
        rect m3 0.5 [expr {$y - 0.17}] 1.3 [expr {$y + 0.17}]
        box values [um 0.5] [um [expr {$y - 0.15}]] [um 0.9] [um [expr {$y + 0.15}]]
        label $port c m3
    } else {
        lassign [dict get $tracks $port] track left right
        set y [expr {$channel + $track * $pitch}]
        box values [um $left] [um [expr {$y - 0.15}]] [um [expr {$left + 0.4}]] [um [expr {$y + 0.15}]]
        label $port c m3
    }
    port make $index
}

# Every other net is named on its track, so that the extracted netlist reads like the schematic.
dict for {net list} $pins {
    if {$net in $ports || [string match */top $net]} continue
    lassign [dict get $tracks $net] track left right
    set y [expr {$channel + $track * $pitch}]
    box values [um $left] [um [expr {$y - 0.15}]] [um [expr {$left + 0.4}]] [um [expr {$y + 0.15}]]
    label $net c m3
}

select top cell
puts "$top: [format %.2f [expr {[magic::i2u [box width]]}]] x [format %.2f [expr {[magic::i2u [box height]]}]] um"

