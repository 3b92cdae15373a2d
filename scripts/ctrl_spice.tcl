source [file join [file dirname [file normalize [info script]]] codes.tcl]

set power_pins {VPWR supply VPB supply VGND ground VNB ground}

# KIT CELLS
# Pin order of every subcircuit in the kit's cell netlist, continuation lines joined.
proc read_cell_pins {path} {
    if {[catch {open $path} channel]} {
        codes::fail "cannot read the cell netlist $path"
    }
    set pins [dict create]
    set current ""
    while {[gets $channel line] >= 0} {
        if {[string index $line 0] eq "+" && $current ne ""} {
            dict lappend pins $current {*}[string range $line 1 end]
            continue
        }
        set current ""
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set current $name
            dict set pins $name [lmap word $rest {
                if {[string first = $word] >= 0} break
                set word
            }]
        }
    }
    close $channel
    if {[dict size $pins] == 0} {
        codes::fail "no subcircuit in the cell netlist $path"
    }
    return $pins
}

# VERILOG TOKENS
# Yosys writes a flat structural module: declarations, cell instances with named pins, and
# assigns. Escaped identifiers keep their backslash, so that they never meet a plain name.
proc verilog_tokens {path} {
    if {[catch {open $path} channel]} {
        codes::fail "cannot read the netlist $path"
    }
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text

    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        if {![regexp -start $position -indices {\S} $text found]} {
            break
        }
        set position [lindex $found 0]
        set rest [string range $text $position [expr {$position + 200}]]
        if {[regexp {^\\\S+} $rest token]
                || [regexp {^[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+} $rest token]
                || [regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest token]
                || [regexp {^[0-9]+} $rest token]
                || [regexp {^[()\[\]:;,.={}]} $rest token]} {
            lappend tokens $token
            incr position [string length $token]
        } else {
            codes::fail "$path: cannot read the netlist at '[string range $rest 0 30]'"
        }
    }
    return $tokens
}

# NETLIST
# Reads the one module into a dict: name, ports (in header order), port_bits (name to its bits,
# most significant first, as declared), instances ({cell name {pin bit ...}}) and aliases
# ({bit bit} from assigns). A bit is a wire name, or NAME[INDEX] for a vector.
proc expect {tokens at wanted} {
    if {[lindex $tokens $at] ne $wanted} {
        codes::fail "netlist: expected '$wanted' but found '[lindex $tokens $at]' (token $at)"
    }
}

proc read_range {tokens at} {
    if {[lindex $tokens $at] ne "\["} {
        return [list $at {}]
    }
    set high [lindex $tokens [expr {$at + 1}]]
    set low [lindex $tokens [expr {$at + 3}]]
    expect $tokens [expr {$at + 2}] :
    expect $tokens [expr {$at + 4}] \]
    if {![string is integer -strict $high] || ![string is integer -strict $low]} {
        codes::fail "netlist: range \[$high:$low\] is not numeric"
    }
    return [list [expr {$at + 5}] [list $high $low]]
}

proc range_bits {name range} {
    if {$range eq ""} {
        return [list $name]
    }
    lassign $range high low
    set step [expr {$high >= $low ? -1 : 1}]
    set bits {}
    for {set index $high} {$index != $low + $step} {incr index $step} {
        lappend bits "$name\[$index\]"
    }
    return $bits
}

# One signal reference: a name, a bit select or a part select. Returns {next bits}.
proc read_reference {tokens at widths} {
    set name [lindex $tokens $at]
    if {[regexp {^[0-9]*'} $name]} {
        codes::fail "netlist: constant $name is left in the netlist; map it to a tie cell"
    }
    if {$name eq "\{"} {
        codes::fail "netlist: a concatenation is not supported (token $at)"
    }
    if {![regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $name]} {
        codes::fail "netlist: expected a signal but found '$name' (token $at)"
    }
    if {![dict exists $widths $name]} {
        codes::fail "netlist: $name is not declared"
    }
    incr at
    if {[lindex $tokens $at] ne "\["} {
        return [list $at [dict get $widths $name]]
    }
    set high [lindex $tokens [expr {$at + 1}]]
    if {[lindex $tokens [expr {$at + 2}]] eq ":"} {
        lassign [read_range $tokens $at] at range
        set bits [range_bits $name $range]
    } else {
        expect $tokens [expr {$at + 2}] \]
        set bits [list "$name\[$high\]"]
        incr at 3
    }
    foreach bit $bits {
        if {[lsearch -exact [dict get $widths $name] $bit] < 0} {
            codes::fail "netlist: $bit lies outside the declared range of $name"
        }
    }
    return [list $at $bits]
}

proc read_netlist {path} {
    set tokens [verilog_tokens $path]
    set count [llength $tokens]
    set at 0
    expect $tokens $at module
    set module [lindex $tokens [incr at]]
    set ports {}
    if {[lindex $tokens [incr at]] eq "("} {
        incr at
        while {[lindex $tokens $at] ne ")"} {
            if {$at >= $count} {
                codes::fail "netlist: the port list of $module is not closed"
            }
            if {[lindex $tokens $at] ne ","} {
                lappend ports [lindex $tokens $at]
            }
            incr at
        }
        incr at
    }
    expect $tokens $at ";"
    incr at

    set widths [dict create]
    set directions [dict create]
    set instances {}
    set aliases {}
    while {[lindex $tokens $at] ne "endmodule"} {
        if {$at >= $count} {
            codes::fail "netlist: module $module has no endmodule"
        }
        set word [lindex $tokens $at]
        switch -- $word {
            input - output - inout - wire {
                incr at
                lassign [read_range $tokens $at] at range
                while 1 {
                    set name [lindex $tokens $at]
                    dict set widths $name [range_bits $name $range]
                    if {$word ne "wire"} {
                        dict set directions $name $word
                    }
                    incr at
                    if {[lindex $tokens $at] ne ","} {
                        break
                    }
                    incr at
                }
                expect $tokens $at ";"
                incr at
            }
            assign {
                lassign [read_reference $tokens [incr at] $widths] at left
                expect $tokens $at =
                lassign [read_reference $tokens [incr at] $widths] at right
                expect $tokens $at ";"
                incr at
                if {[llength $left] != [llength $right]} {
                    codes::fail "netlist: assign of [llength $right] bits to [llength $left]"
                }
                foreach one $left other $right {
                    lappend aliases [list $one $other]
                }
            }
            default {
                set cell $word
                set instance [lindex $tokens [incr at]]
                expect $tokens [incr at] (
                incr at
                set pins {}
                while {[lindex $tokens $at] ne ")"} {
                    expect $tokens $at .
                    set pin [lindex $tokens [incr at]]
                    expect $tokens [incr at] (
                    incr at
                    if {[lindex $tokens $at] eq ")"} {
                        set bits {}
                    } else {
                        lassign [read_reference $tokens $at $widths] at bits
                    }
                    expect $tokens $at )
                    incr at
                    if {[llength $bits] > 1} {
                        codes::fail "netlist: pin $pin of $instance takes [llength $bits] bits"
                    }
                    if {[dict exists $pins $pin]} {
                        codes::fail "netlist: pin $pin of $instance is connected twice"
                    }
                    dict set pins $pin [lindex $bits 0]
                    if {[lindex $tokens $at] eq ","} {
                        incr at
                    } elseif {[lindex $tokens $at] ne ")"} {
                        codes::fail "netlist: expected ',' or ')' after pin $pin of $instance"
                    }
                }
                expect $tokens [incr at] ";"
                incr at
                lappend instances [list $cell $instance $pins]
            }
        }
    }
    foreach port $ports {
        if {![dict exists $directions $port]} {
            codes::fail "netlist: port $port has no direction"
        }
    }
    dict create name $module ports $ports widths $widths directions $directions \
            instances $instances aliases $aliases
}

# NET NAMES
# Port bits take the names of the behavioural subcircuit (D[3] is D3, CODE[0] is CODE0).
# Other nets are renamed to plain SPICE words, and ngspice folds case, so names are kept
# unique without regard to it.
proc port_bit_name {bit} {
    if {[regexp {^(.*)\[(-?[0-9]+)\]$} $bit -> name index]} {
        return "$name$index"
    }
    return $bit
}

proc spice_word {bit} {
    set word [string trimleft $bit \\]
    regsub -all {[^A-Za-z0-9_]} $word _ word
    return $word
}

proc unique_name {word usedName} {
    upvar $usedName used
    set name $word
    set suffix 1
    while {[dict exists $used [string tolower $name]]} {
        set name ${word}_[incr suffix]
    }
    dict set used [string tolower $name] 1
    return $name
}

# Bits joined by assigns share one net; the root is a port bit where there is one.
proc find_root {parentsName bit} {
    upvar $parentsName parents
    while {[dict exists $parents $bit] && [dict get $parents $bit] ne $bit} {
        set bit [dict get $parents $bit]
    }
    return $bit
}

# SUBCIRCUIT

proc write_subckt {netlist cells options} {
    set supply [dict get $options supply]
    set ground [dict get $options ground]
    set widths [dict get $netlist widths]

    # port bits in subcircuit order, least significant bit first
    set order [dict get $options ports]
    if {$order eq ""} {
        set order [dict get $netlist ports]
    }
    set port_bits {}
    foreach port $order {
        if {[lsearch -exact [dict get $netlist ports] $port] < 0} {
            codes::fail "port $port is not a port of [dict get $netlist name]"
        }
        lappend port_bits {*}[lreverse [dict get $widths $port]]
    }
    foreach port [dict get $netlist ports] {
        if {[lsearch -exact $order $port] < 0} {
            codes::fail "port $port of [dict get $netlist name] is missing from -ports"
        }
    }
    if {[llength [lsort -unique $order]] != [llength $order]} {
        codes::fail "-ports names a port twice"
    }

    set used [dict create]
    set names [dict create]
    foreach bit $port_bits {
        set name [port_bit_name $bit]
        if {[dict exists $used [string tolower $name]]} {
            codes::fail "port bit $bit and another port share the SPICE name $name"
        }
        dict set used [string tolower $name] 1
        dict set names $bit $name
    }
    foreach name [list $supply $ground] {
        if {[dict exists $used [string tolower $name]]} {
            codes::fail "the supply port $name is also a port of the netlist"
        }
        dict set used [string tolower $name] 1
    }

    # assigns
    set parents [dict create]
    foreach pair [dict get $netlist aliases] {
        lassign $pair left right
        set left [find_root parents $left]
        set right [find_root parents $right]
        if {$left eq $right} {
            continue
        }
        set left_port [dict exists $names $left]
        set right_port [dict exists $names $right]
        if {$left_port && $right_port} {
            codes::fail "ports $left and $right are joined by an assign; buffer one of them (insbuf)"
        }
        if {$left_port} {
            dict set parents $right $left
        } else {
            dict set parents $left $right
        }
    }

    set lines {}
    set floating {}
    set count 0
    foreach entry [dict get $netlist instances] {
        lassign $entry cell instance pins
        if {![dict exists $cells $cell]} {
            codes::fail "cell $cell of $instance is not in the cell netlist"
        }
        foreach pin [dict keys $pins] {
            if {[lsearch -exact [dict get $cells $cell] $pin] < 0} {
                codes::fail "$cell has no pin $pin (instance $instance)"
            }
        }
        set nodes {}
        foreach pin [dict get $cells $cell] {
            if {[dict exists $::power_pins $pin]} {
                if {[dict exists $pins $pin]} {
                    codes::fail "power pin $pin of $instance is connected in the netlist"
                }
                lappend nodes [expr {[dict get $::power_pins $pin] eq "supply" ? $supply : $ground}]
                continue
            }
            if {![dict exists $pins $pin] || [dict get $pins $pin] eq ""} {
                set name [unique_name [spice_word ${instance}_$pin] used]
                lappend floating "$instance $pin"
                lappend nodes $name
                continue
            }
            set bit [find_root parents [dict get $pins $pin]]
            if {![dict exists $names $bit]} {
                dict set names $bit [unique_name [spice_word $bit] used]
            }
            lappend nodes [dict get $names $bit]
        }
        lappend lines "X[spice_word $instance] [join $nodes] $cell"
        incr count
    }
    if {$count == 0} {
        codes::fail "the netlist holds no cell"
    }

    set name [dict get $options name]
    if {$name eq ""} {
        set name [dict get $netlist name]
    }
    set text "* Generated by scripts/ctrl_spice.tcl from [file tail [dict get $options path]]; do not edit.\n"
    append text "* $count kit cells\n"
    foreach pin $floating {
        append text "* unconnected: $pin\n"
    }
    append text ".subckt $name [join [lmap bit $port_bits {dict get $names $bit}]] $supply $ground\n"
    append text [join $lines \n] \n
    append text ".ends $name\n"
    return $text
}

# MAIN

set options [codes::parse_options $argv {cells "" out "" ports "" name "" supply VDD ground VSS}]
foreach key {path cells out} {
    if {[dict get $options $key] eq ""} {
        codes::fail "usage: ctrl_spice.tcl -cells KIT.spice -out NETLIST.spice \[-ports {...}\] \[-name NAME\] NETLIST.v"
    }
}
set cells [read_cell_pins [dict get $options cells]]
set netlist [read_netlist [dict get $options path]]
set text [write_subckt $netlist $cells $options]
set channel [open [dict get $options out] w]
puts -nonewline $channel $text
close $channel
puts "[dict get $options out]: [llength [dict get $netlist instances]] cells"
