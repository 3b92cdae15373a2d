set root [file dirname [file dirname [file normalize [info script]]]]

# One Magic session draws the slice and, alone, the sampler and the gate driver that the offset bench
# also instantiates (fourteen more samplers, one driver), so that the generated device cells have unique
# names; then it writes them all into the working folder, which must be build/layout.
if {![info exists drawing_each]} {
    set drawing_each 1
    foreach top {slice sampler trk_driver} {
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
# The slice is drawn in signal-flow order, left to right, one region after another. Nfets stand on the
# VSS rail, pfets hang from the VDD rail, and every net inside the slice runs on a metal3 track of the
# channel between them, at the index written below for it. Nets that share an index stay apart along
# it. Control lines that reach several blocks run in a band of metal3 tracks under the VSS rail. A
# band-gated nfet takes its gate from the band on a metal2 stub from below, so that its line never
# enters the channel; a drop (DROP.net in the nfet row) joins a net's channel track to its band track
# on metal4, and each drop gathers the stubs of its net nearest to it. A number in a row is extra
# space in um. Each region is a list of nfets and a list of pfets.
proc block {prefix names} {
    lmap name $names {expr {$prefix eq "" || [regexp {^(DROP|TIE|ALIGN)\.} $name] || [string is double -strict $name] ? $name : "$prefix.$name"}}
}

switch $top {
slice {
set regions [list \
    {XND1 XND2 XNO4 XNO5 XNO6 DROP.P2} {XPD1 XPD2 XPO4 XPO5 XPO6} \
    {XNO7 XNO8 XNO9 DROP.P3L DROP.CMPL} {XPO7 XPO8 XPO9} \
    {XAMP.XND3I XAMP.XND2I DROP.XAMP.P3_N DROP.P2 DROP.XAMP.P2_N} {XAMP.XPD3I XAMP.XPD2I} \
    {XAMP.XNPDI XAMP.XNEA XAMP.XNEB XAMP.XNENI DROP.PDN DROP.XAMP.PDN_N DROP.XAMP.ENB_N DROP.XAMP.ENB} \
        {XAMP.XPPDI XAMP.XPEA XAMP.XPEB XAMP.XPENI} \
    {DROP.TRKN DROP.TRKP XNO0 XNO1 XNO2 XNO3 XNOT XNOB XNOC} {XPO0 XPO1 XPO2 XPO3 XPOT XPOB XPOC} \
    {XAMP.XND1I DROP.P1L DROP.XAMP.P1_N} {XAMP.XPD1I} \
    {DROP.TRKN DROP.TRKP DROP.CMPL XSAMP.XNINV XSAMP.XNREF XSAMP.XNIN XSAMP.XNDUM} \
        {XSAMP.XPINV XSAMP.XPREF XSAMP.XPIN XSAMP.XPDUM}]
# Each stage's pfets stand over its nfets, so that its input and output tracks run side by side only
# as far as the inverter, with a VSS track between them.
foreach stage {1 2 3} {
    lappend regions \
        [block XAMP "XC$stage DROP.XAMP.PDN_N DROP.XAMP.ENB_N XD$stage XS$stage TIE.VSS XN${stage}A XN${stage}B XK$stage XF${stage}A XF${stage}B"] \
        [block XAMP "ALIGN.XAMP.XN${stage}A XP${stage}A XP${stage}B XH${stage}A XH${stage}B"]
}
lappend regions \
    [block XLAT {DROP.PDN DROP.LAT XFR XNR XKR XNPD XNL XRSA XRSB XRA XRB XNA XNB XN1A XN2A XN1B XN2B}] \
    [block XLAT {XHR XPR XPPD 1.0 XPL XMT XMA XMB XPA XPB XP1A XP2A XP1B XP2B}]
set band [concat XAMP.PDN_N XAMP.ENB_N PDN XAMP.ENB LAT XAMP.P3_N P3L XAMP.P2_N P2 XAMP.P1_N P1L CMPL TRKP TRKN]
set banded [concat \
    [block XSAMP {XNREF XNIN XNDUM}] \
    [block XAMP {XF1A XF1B XD1 XS1 XK1 XF2A XF2B XD2 XS2 XK2 XF3A XF3B XD3 XS3 XK3}]]
set tracks {
    0 {P3 CMP XAMP.P3_N LEGB TRKN XAMP.P1_N XAMP.F1A XAMP.F2A XAMP.F3A LAT XLAT.QA}
    1 {P3X CMPB XAMP.P2_N XAMP.PDN_N TRKB XSAMP.CMPB XLAT.PDN_N XLAT.LATB}
    2 {PO4 PO8 PDN P1 VIN XAMP.F1B XAMP.F2B XAMP.F3B XLAT.QB}
    3 {CMPL XAMP.ENB_N P1B XLAT.HR D}
    4 {P2 XAMP.ENX TRKP XAMP.G1 XAMP.G2 XAMP.G3 XLAT.REF}
    5 {P3L XAMP.ENB P1X VREF VSS XLAT.FR XLAT.NA}
    6 {P2B NO2 PLATE XAMP.O1 XAMP.O2 X3 XLAT.NB2}
    7 {P2D NO3 XAMP.H1A XAMP.H2A XAMP.H3A XLAT.SA}
    8 {P1Y XAMP.H1B XAMP.H2B XAMP.H3B XLAT.TAIL XLAT.NB}
    9 {P1L XLAT.SB}
}
}
sampler {
set regions {{DROP.TRKN DROP.TRKP DROP.CMP XNINV XNREF XNIN XNDUM} {XPINV XPREF XPIN XPDUM}}
set band {CMP TRKP TRKN}
set banded {XNREF XNIN XNDUM}
set tracks {
    0 {TRKN}
    1 {CMPB}
    2 {VIN}
    3 {CMP}
    4 {TRKP}
    5 {VREF}
    6 {OUT}
}
}
trk_driver {
set regions {
    {XNCB XNG1 XNG2 TIE.VSS XNPS XNSA} {XPCB XPG1 XPG2 TIE.VDD XPPS XPSA}
    {XNN1 XNX1 XNX2 XNP1} {XPN1 XPX1 XPX2 XPP1}
    {XNN2 XNX3 XNX4 XNP2} {XPN2 XPX3 XPX4 XPP2}
    {XNN3 XNP3} {XPN3 XPP3}
}
set band {}
set banded {}
set tracks {
    0 {CMP TRKN1 TRKN}
    1 {CMPB TRKP1 TRKP}
    2 {TRK TRKN2}
    3 {STACK TRKP2}
    4 {VIN VSS}
    5 {VDD}
    6 {GATEB}
    7 {SPLITN}
    8 {SPLITP}
}
}
default { error "no floorplan for $top" }
}

# DEVICES
# Wide devices get an even number of fingers of at most 3 um, so that both outer diffusions are
# sources and every drain is shared by two fingers. Contacts stand at the kit's minimum from the gate.
# Poly contacts are drawn on every finger at both ends; below 0.26 um the finger pitch is stretched to
# 0.55 um to make room for them, which costs 0.11 um of drain per finger at 0.15 um.
set finger_max 3.0
set pitch 0.7           ;# metal3 tracks
set nfet_gap 0.9        ;# gate stub to the next strip 0: a source stub and the vias between
set pfet_gap 1.35       ;# metal4 stubs need 0.3 um of space
set column 0.9          ;# a drop

proc um {value} { format %.3fum [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {type x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $type]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${type}_draw
}

# A via on a diffusion strip keeps its metal1 and metal2 as narrow as the strip and stretches them
# along it instead, to clear the next strip.
proc strip_via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# Metal3 between stacked vias must meet the area rule.
proc stack {x y {from via2}} {
    if {$from eq "via1"} { via via1 $x $y }
    via via2 $x $y
    via via3 $x $y
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
}

proc fingers {w} {
    if {$w <= $::finger_max} { return 1 }
    expr {2 * int(ceil($w / (2.0 * $::finger_max)))}
}

proc strip_pitch {l nf} { expr {($nf > 1 && $l < 0.26 ? 0.26 : $l) + 0.29} }

# Generates a device, then moves it so that its middle lies at x, y.
proc generate {model name x y params} {
    set p [sky130::${model}_defaults]
    foreach {key value} $params { dict set p $key $value }
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$p
    select cell $name
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx > 0} { move e [um $dx] } elseif {$dx < 0} { move w [um [expr {-$dx}]] }
    if {$dy > 0} { move n [um $dy] } elseif {$dy < 0} { move s [um [expr {-$dy}]] }
    select clear
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# A stub is a vertical wire from a device pin to the channel, the band or a rail:
# {net layer x y_from target}, the target being "track", "band" or "rail".
proc stub {net layer x y target} { lappend ::stubs [list $net $layer $x $y $target] }

# Draws a fet with strip 0 at x. Drains (odd strips) are strapped on metal2 at the end facing the
# channel, sources (even strips) at the far end, where the strap turns left to a source stub. The gate
# strap joins the poly contacts on the channel side, or on the rail side for a band-gated nfet, and
# turns right to the gate stub. Returns the x of the gate stub.
proc fet {name x} {
    global devices
    lassign [dict get $devices $name] model nets params
    lassign $nets drain gate source body
    set pfet [string match *pfet* $model]
    set supply [expr {$pfet ? "VDD" : "VSS"}]
    if {$body ne $supply} { error "$name has its body on $body" }
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [fingers $w]
    set wf [expr {round(double($w) / $nf * 100.0) / 100.0}]
    set p [strip_pitch $l $nf]
    set settings [list w $wf l $l nf $nf guard 0 topc 1 botc 1]
    if {$nf > 1 && $l < 0.26} { lappend settings min_effl 0.26 min_allc 0 }

    # Nfets stand on the outer edge y_n, pfets hang from y_p.
    if {$pfet} {
        set outer $::y_p
        set inner [expr {$outer - $wf}]
        set side -1
        set contact 0.32
    } else {
        set outer $::y_n
        set inner [expr {$outer + $wf}]
        set side 1
        set contact 0.275
    }
    set last [expr {$x + $nf * $p}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$x + $k * $p}] }

    # Vias on the strips sit 0.2 um inside the diffusion, or in its middle when it is narrow. On wide
    # fingers the contacts cover only the middle 1.2 um, because each contact's edge along the gate
    # couples drain to gate, which the next stage's gain multiplies.
    set centre [expr {($outer + $inner) / 2.0}]
    if {$wf > 1.2} {
        lappend settings diffcov [expr {int(ceil(120.0 / ($wf - 0.12)))}]
        set drain_y [expr {$centre + $side * 0.38}]
        set source_y [expr {$centre - $side * 0.38}]
    } elseif {$wf >= 1.0} {
        set drain_y [expr {$inner - $side * 0.2}]
        set source_y [expr {$outer + $side * 0.2}]
    } else {
        set drain_y $centre
        set source_y $centre
    }
    generate $model [string map {. _} $::top.$name] [expr {$x + $nf * $p / 2.0}] $centre $settings
    set target [expr {$pfet ? "m4" : "m2"}]
    set dummy [expr {$drain eq $source}]

    # DRAINS
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$dummy || $k % 2 == 1} { lappend xs [lindex $strips $k] }
    }
    foreach x_strip $xs { strip_via $x_strip $drain_y }
    rect m2 [expr {[lindex $xs 0] - 0.13}] [expr {$drain_y - 0.18}] [expr {[lindex $xs end] + 0.13}] [expr {$drain_y + 0.18}]
    set x_drain [expr {$dummy ? [lindex $strips [expr {max($nf - 1, 0)}]] : [lindex $xs end]}]
    if {$dummy && $drain eq $supply} {
        # A gate load with every other terminal on the rail
        stub $drain m2 $x_drain $drain_y rail
    } else {
        if {$pfet} { stack $x_drain $drain_y }
        stub $drain $target $x_drain $drain_y track
    }

    # SOURCES
    if {!$dummy} {
        set xs {}
        for {set k 0} {$k <= $nf} {incr k 2} { lappend xs [lindex $strips $k] }
        foreach x_strip $xs { strip_via $x_strip $source_y }
        set x_source [expr {$x - 0.45}]
        rect m2 [expr {$x_source - 0.13}] [expr {$source_y - 0.18}] [expr {[lindex $xs end] + 0.13}] [expr {$source_y + 0.18}]
        if {$source eq $supply} {
            stub $source m2 $x_source $source_y rail
        } else {
            if {$pfet} { stack $x_source $source_y }
            stub $source $target $x_source $source_y track
        }
    }

    # GATE
    set banded [expr {$name in $::banded}]
    if {$banded} {
        set gate_y [expr {$outer - $contact}]
    } else {
        set gate_y [expr {$inner + $side * $contact}]
    }
    set gate_x [expr {$last + ($nf == 1 ? 0.75 : 0.55)}]
    set toward [expr {$gate_y < $inner && $gate_y < $outer ? 1 : -1}]
    rect m1 [expr {$x + $p / 2.0 - 0.15}] [expr {$gate_y + $toward * 0.1}] [expr {$gate_x + 0.18}] [expr {$gate_y - $toward * 0.15}]
    if {$banded} {
        via via1 $gate_x $gate_y
        stub $gate m2 $gate_x $gate_y band
    } elseif {$pfet} {
        stack $gate_x $gate_y via1
        stub $gate $target $gate_x $gate_y track
    } else {
        via via1 $gate_x $gate_y
        stub $gate $target $gate_x $gate_y track
    }

    # The contacts at the other end get a strap too, for the metal1 area rule.
    set spare_y [expr {$banded ? $inner + $side * $contact : $outer - $side * $contact}]
    set toward [expr {$spare_y < $inner && $spare_y < $outer ? 1 : -1}]
    rect m1 [expr {$x + $p / 2.0 - 0.15}] [expr {$spare_y + $toward * 0.1}] [expr {$last - $p / 2.0 + 0.15}] [expr {$spare_y - $toward * 0.2}]
    return $gate_x
}

# The bottom plate is reached on metal2 from a via beside the top plate, and the top plate climbs on
# metal4. Returns the right edge.
proc mim {name x} {
    global devices
    lassign [dict get $devices $name] model nets params
    lassign $nets top bottom
    set w [dict get $params w]
    set l [dict get $params l]
    lassign [generate sky130_fd_pr__cap_mim_m3_1 [string map {. _} $::top.$name] \
            [expr {$x + $w / 2.0 + 0.6}] [expr {$::y_mim + $l / 2.0 + 0.6}] [list w $w l $l]] x1 y1 x2 y2
    set centre_x [expr {($x1 + $x2) / 2.0}]
    set centre_y [expr {($y1 + $y2) / 2.0}]
    stub $top m4 $centre_x $centre_y track
    set bottom_x [expr {$x1 - 0.35}]
    set bottom_y [expr {$y2 - 0.3}]
    via via2 $bottom_x $bottom_y
    rect m3 [expr {$bottom_x - 0.2}] [expr {$bottom_y - 0.3}] [expr {$x1 + 0.1}] $y2
    stub $bottom m2 $bottom_x $bottom_y track
    return $x2
}

# PLACEMENT
# Both rows of a region start where the wider row of the region before it ended.
proc place_row {names x nfets} {
    set right $x
    foreach name $names {
        if {[string is double -strict $name]} {
            set x [expr {$x + $name}]
        } elseif {[string match ALIGN.* $name]} {
            set x [expr {max($x, [dict get $::strip0 [string range $name 6 end]])}]
            continue
        } elseif {[string match TIE.* $name]} {
            # A gate tied to a supply reaches it through the supply's own track.
            set net [string range $name 4 end]
            if {$nfets} {
                via via1 $x 0.0
                stub $net m2 $x 0.0 track
            } else {
                stack $x $::vdd_y via1
                stub $net m4 $x $::vdd_y track
            }
            set right $x
            set x [expr {$x + ($nfets ? $::column : $::pfet_gap)}]
        } elseif {[string match DROP.* $name]} {
            lappend ::drops [list [string range $name 5 end] $x]
            set right $x
            set x [expr {$x + $::column}]
        } elseif {[string match *cap_mim* [lindex [dict get $::devices $name] 0]]} {
            set right [mim $name [expr {$x - 0.5}]]
            set x [expr {$right + 1.2}]
        } else {
            dict set ::strip0 $name $x
            set right [fet $name $x]
            set x [expr {$right + ($nfets ? $::nfet_gap : $::pfet_gap)}]
            set right [expr {$right + 0.3}]
        }
        dict set ::placed $name 1
    }
    return $right
}

proc height {pfet} {
    set height 0.42
    foreach {lower upper} $::regions {
        foreach name [concat $lower $upper] {
            if {![dict exists $::devices $name]} continue
            lassign [dict get $::devices $name] model nets params
            if {[string match *cap_mim* $model] || [string match *pfet* $model] != $pfet} continue
            set w [dict get $params w]
            set height [expr {max($height, double($w) / [fingers $w])}]
        }
    }
    return $height
}

load $top
snap internal
drc off
set stubs {}
set drops {}
set placed [dict create]
set strip0 [dict create]

# Rows, from the VSS rail at 0 up
set band_y {}
set index 0
foreach net $band {
    dict set band_y $net [expr {-1.0 - $index * $pitch}]
    incr index
}
set y_n 1.0
set y_mim 0.6
set nfet_top [expr {$y_n + [height 0] + 0.42}]
set mim_height 0.0
foreach {lower upper} $regions {
    foreach name $lower {
        if {[dict exists $devices $name] && [string match *cap_mim* [lindex [dict get $devices $name] 0]]} {
            set mim_height [expr {max($mim_height, [dict get [lindex [dict get $devices $name] 2] l] + 1.2)}]
        }
    }
}
set channel [expr {max($nfet_top + 0.8, $y_mim + $mim_height + 1.4)}]
set track_count [expr {[lindex $tracks end-1] + 1}]
set channel_top [expr {$channel + ($track_count - 1) * $pitch}]
set pfet_height [height 1]
set y_p [expr {$channel_top + 1.35 + $pfet_height}]
set vdd_y [expr {$y_p + 1.0}]

set x 2.0
foreach {lower upper} $regions {
    # Pfets start after the drops that lead the region, so that no pfet stub comes down beside a drop.
    set lead 0.0
    foreach name $lower {
        if {![string match DROP.* $name]} break
        set lead [expr {$lead + $column}]
    }
    set x [expr {max([place_row $lower $x 1], [place_row $upper [expr {$x + $lead}] 0]) + 1.2}]
}
set right [expr {$x - 0.5}]
foreach name [dict keys $devices] {
    if {![dict exists $placed $name]} { error "$name is not placed" }
}

# RAILS AND TAPS
# A substrate tap runs under the VSS rail and a well tap under the VDD rail, the length of the cell.
rect m1 0.0 -0.24 $right 0.24
rect psd 0.2 -0.3 [expr {$right - 0.2}] 0.3
rect psc 0.4 -0.085 [expr {$right - 0.4}] 0.085
rect li 0.3 -0.17 [expr {$right - 0.3}] 0.17
rect mcon 0.4 -0.085 [expr {$right - 0.4}] 0.085
rect m1 0.0 [expr {$vdd_y - 0.24}] $right [expr {$vdd_y + 0.24}]
rect nsd 0.2 [expr {$vdd_y - 0.3}] [expr {$right - 0.2}] [expr {$vdd_y + 0.3}]
rect nsc 0.4 [expr {$vdd_y - 0.085}] [expr {$right - 0.4}] [expr {$vdd_y + 0.085}]
rect li 0.3 [expr {$vdd_y - 0.17}] [expr {$right - 0.3}] [expr {$vdd_y + 0.17}]
rect mcon 0.4 [expr {$vdd_y - 0.085}] [expr {$right - 0.4}] [expr {$vdd_y + 0.085}]
rect nwell 0.0 [expr {$y_p - $pfet_height - 0.8}] $right [expr {$vdd_y + 0.6}]

# CHANNEL
set track_of [dict create]
foreach {index nets} $tracks {
    foreach net $nets {
        if {[dict exists $track_of $net]} { error "$net has two tracks" }
        dict set track_of $net $index
    }
}
proc track_y {net} { expr {$::channel + [dict get $::track_of $net] * $::pitch} }

# A net's track runs from its first stub to its last, or, where the net has several drops, one piece
# of track for each drop and the stubs nearest to it.
set pieces [dict create]
foreach item $stubs {
    lassign $item net layer x y target
    if {$target ne "track"} continue
    if {![dict exists $track_of $net]} { error "$net has no track" }
    set piece 0
    set nearest 1e9
    set count 0
    foreach drop $drops {
        lassign $drop name drop_x
        if {$name ne $net} continue
        if {abs($drop_x - $x) < $nearest} { set nearest [expr {abs($drop_x - $x)}]; set piece $count }
        incr count
    }
    dict lappend pieces "$net $piece" $x
}
set count_of [dict create]
foreach drop $drops {
    lassign $drop net x
    if {![dict exists $track_of $net]} { error "the drop of $net has no track" }
    dict incr count_of $net
    dict lappend pieces "$net [expr {[dict get $count_of $net] - 1}]" $x
}

set segments {}
set spans [dict create]
dict for {key xs} $pieces {
    set net [lindex $key 0]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set right_end [expr {max([tcl::mathfunc::max {*}$xs] + 0.3, $left + 0.8)}]
    lappend segments [list [dict get $track_of $net] $left $right_end $net]
    if {![dict exists $spans $net] || $left < [dict get $spans $net]} { dict set spans $net $left }
    set y [track_y $net]
    rect m3 $left [expr {$y - 0.17}] $right_end [expr {$y + 0.17}]
}

# Nets on one index must leave 0.5 um between them.
foreach a $segments {
    foreach b $segments {
        lassign $a ia la ra na
        lassign $b ib lb rb nb
        if {$na ne $nb && $ia == $ib && $la < $rb + 0.5 && $lb < $ra + 0.5} {
            error "$na and $nb overlap on track $ia"
        }
    }
}

# STUBS
set verticals {}
foreach item $stubs {
    lassign $item net layer x y target
    switch $target {
        track {
            set end [track_y $net]
            via [expr {$layer eq "m2" ? "via2" : "via3"}] $x $end
        }
        band {
            if {![dict exists $band_y $net]} { error "$net has no band track" }
            set end [dict get $band_y $net]
            via via2 $x $end
        }
        rail {
            set end [expr {$net eq "VSS" ? 0.0 : $vdd_y}]
            via via1 $x $end
        }
    }
    set half [expr {$layer eq "m4" ? 0.15 : 0.1}]
    rect $layer [expr {$x - $half}] $y [expr {$x + $half}] $end
    lappend verticals [list $net $layer $x $y $end]
}

foreach item $drops {
    lassign $item net x
    if {![dict exists $band_y $net]} { error "the drop of $net has no band track" }
    set top_y [track_y $net]
    set bottom_y [dict get $band_y $net]
    via via3 $x $top_y
    via via3 $x $bottom_y
    rect m4 [expr {$x - 0.15}] $bottom_y [expr {$x + 0.15}] $top_y
    lappend verticals [list $net m4 $x $top_y $bottom_y]
}

# Stubs of different nets on one layer must not meet.
foreach a $verticals {
    foreach b $verticals {
        lassign $a na la xa ya1 ya2
        lassign $b nb lb xb yb1 yb2
        if {$na eq $nb || $la ne $lb} continue
        set space [expr {$la eq "m4" ? 0.64 : 0.44}]
        if {abs($xa - $xb) < $space && min($ya1, $ya2) < max($yb1, $yb2) + 0.4 && min($yb1, $yb2) < max($ya1, $ya2) + 0.4} {
            error "stubs of $na and $nb meet on $la at x $xa and $xb"
        }
    }
}

# BAND
# Each band track runs from its first stub to its last.
set band_spans [dict create]
foreach item $verticals {
    lassign $item net layer x y1 y2
    if {[dict exists $band_y $net] && abs(min($y1, $y2) - [dict get $band_y $net]) < 0.01} {
        dict lappend band_spans $net $x
    }
}
dict for {net y} $band_y {
    if {![dict exists $band_spans $net]} { error "band track $net reaches nothing" }
    set xs [dict get $band_spans $net]
    set left [expr {$net in $ports ? 0.5 : [tcl::mathfunc::min {*}$xs] - 0.3}]
    rect m3 $left [expr {$y - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.17}]
    dict set band_spans $net $left
}

# PORTS
# Supplies are labelled on their rails, every other port on its track.
proc label_at {net x y} {
    box values [um $x] [um [expr {$y - 0.15}]] [um [expr {$x + 0.3}]] [um [expr {$y + 0.15}]]
    label $net c m3
}
set index 0
foreach port $ports {
    incr index
    if {$port eq "VSS" || $port eq "VDD"} {
        set y [expr {$port eq "VSS" ? 0.0 : $vdd_y}]
        box values [um 0.5] [um [expr {$y - 0.2}]] [um 1.0] [um [expr {$y + 0.2}]]
        label $port c m1
    } elseif {[dict exists $band_spans $port]} {
        label_at $port [dict get $band_spans $port] [dict get $band_y $port]
    } elseif {[dict exists $spans $port]} {
        label_at $port [dict get $spans $port] [track_y $port]
    } else {
        # A port that the cell leaves unconnected gets a metal3 pad of its own on its track.
        set y [track_y $port]
        rect m3 0.5 [expr {$y - 0.17}] 1.3 [expr {$y + 0.17}]
        label_at $port 0.5 $y
    }
    port make $index
}

# Every other net is named on its track, so that the extracted netlist reads like the schematic.
dict for {net left} $spans {
    if {$net in $ports} continue
    label_at $net $left [track_y $net]
}

select top cell
puts "$top: [format %.2f [expr {[magic::i2u [box width]]}]] x [format %.2f [expr {[magic::i2u [box height]]}]] um"
