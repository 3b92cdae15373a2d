source [file join [file dirname [file normalize [info script]]] codes.tcl]

# QUIET NETS AND TARGETS
# Schematic name, extracted name, and upper bounds in fF. A total holds every C element on the net
# and the junctions of the drains and sources on it, a wire figure the C elements alone, a ground
# figure the C elements to the GROUND net, and a coupling the C elements between two nets.
set quiet_nets {
    G1      xamp_g1     {ground 15 coupling {O1 0.5}}
    O1      xamp_o1     {total 90 coupling {O2 0.5}}
    G2      xamp_g2     {ground 15 coupling {O2 0.5}}
    O2      xamp_o2     {total 75 coupling {X3 0.5}}
    G3      xamp_g3     {ground 15 coupling {X3 0.5}}
    X3      x3          {wire 3 total 40}
    PLATE   plate       {total 50}
    P1L     p1l         {wire 30}
    P3L     p3l         {wire 30}
    LAT     LAT         {coupling {REF 0.2 SA 0.2 SB 0.2}}
    LATB    xlat_latb   {coupling {REF 0.2 SA 0.2 SB 0.2}}
    REF     xlat_ref    {}
    SA      xlat_sa     {}
    SB      xlat_sb     {}
    GROUND  VSS         {}
}

# JUNCTIONS
# Zero-bias cjs (F/m2) and cjsws (F/m) of the tt cards in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, which the benches simulate with
# parameters_fet_tt.spice. The pfet cards scale both by sw_psd_nw_cj / 7.3802e-4, which is
# 7.408e-4 / 7.3802e-4 at tt rather than 1, so those figures are multiplied out here. The edge
# along the gate is billed at the whole sidewall rate, while the cards give it a higher one (cjswgs),
# so a total reads some 5 to 10 fF low on the widest nets.
set psd_scale [expr {7.408e-4 / 7.3802e-4}]
set junctions [dict create \
    sky130_fd_pr__nfet_01v8     [list 1.35e-3 3.67354204e-11] \
    sky130_fd_pr__nfet_01v8_lvt [list 1.210e-3 3.230311424e-11] \
    sky130_fd_pr__pfet_01v8     [list 7.408e-4 [expr {9.888892e-11 * $psd_scale}]] \
    sky130_fd_pr__pfet_01v8_lvt [list [expr {7.682e-4 * $psd_scale}] [expr {9.1602368e-11 * $psd_scale}]]]
set no_junction_models {sky130_fd_pr__cap_mim_m3_1}

# NETLIST

proc spice_number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} \
            $word -> mantissa - - suffix]} {
        return ""
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc plain_number {word} {
    expr {[string is double -strict $word] && ![regexp -nocase {nan|inf} $word]}
}

# Logical lines of a netlist as {line_number text}, continuations joined and comments dropped.
proc netlist_lines {path} {
    if {![file isfile $path]} {
        codes::fail "no netlist $path"
    }
    if {[catch {open $path r} channel]} {
        codes::fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                codes::fail "$path line $number: a continuation with no line before it"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# Returns the C elements as {net net fF}, the drain and source junctions as {net fF} and a dict of
# every net. Net names are folded to lower case.
proc read_netlist {path} {
    global junctions no_junction_models
    set capacitors {}
    set junction_list {}
    set nets [dict create]
    set subcircuits 0
    foreach entry [netlist_lines $path] {
        lassign $entry number line
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set where "$path line $number"
        switch -- [string tolower [string index $line 0]] {
            . {
                switch -- [string tolower [lindex $words 0]] {
                    .subckt {incr subcircuits}
                    .ends - .end {}
                    default {codes::fail "$where: [lindex $words 0] is not handled"}
                }
            }
            c {
                if {[llength $words] != 4} {
                    codes::fail "$where: cannot read C element '$line'"
                }
                lassign $words name first second word
                set value [spice_number $word]
                if {$value eq ""} {
                    codes::fail "$where: cannot read the value '$word' of $name"
                }
                set first [string tolower $first]
                set second [string tolower $second]
                lappend capacitors [list $first $second [expr {$value * 1e15}]]
                dict set nets $first 1
                dict set nets $second 1
            }
            x - m {
                set name [lindex $words 0]
                set positional {}
                set parameters [dict create]
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] < 0} {
                        if {[dict size $parameters] > 0} {
                            codes::fail "$where: cannot read device line '$line'"
                        }
                        lappend positional [string tolower $word]
                    } else {
                        lassign [split $word =] key value
                        dict set parameters [string tolower $key] $value
                    }
                }
                set model [lindex $positional end]
                set terminals [lrange $positional 0 end-1]
                if {[llength $terminals] < 1} {
                    codes::fail "$where: cannot read device line '$line'"
                }
                foreach net $terminals {
                    dict set nets $net 1
                }
                if {$model in $no_junction_models} {
                    continue
                }
                if {![dict exists $junctions $model]} {
                    codes::fail "$where: model $model of $name has no junction parameters"
                }
                if {[llength $terminals] != 4} {
                    codes::fail "$where: $name has [llength $terminals] terminals, a MOS device has 4"
                }
                foreach key {ad as pd ps} {
                    if {![dict exists $parameters $key]} {
                        codes::fail "$where: $name has no $key"
                    }
                    if {![plain_number [dict get $parameters $key]]} {
                        codes::fail "$where: $key '[dict get $parameters $key]' of $name is not a number"
                    }
                }
                set multiplier 1
                foreach key {m mult} {
                    if {[dict exists $parameters $key]} {
                        if {![plain_number [dict get $parameters $key]]} {
                            codes::fail "$where: $key '[dict get $parameters $key]' of $name is not a number"
                        }
                        set multiplier [expr {$multiplier * [dict get $parameters $key]}]
                    }
                }

                # Areas in um2 and perimeters in um, as Magic writes them for the kit's scale of 1u.
                lassign [dict get $junctions $model] area_cap side_cap
                lassign $terminals drain - source
                set areas [list [dict get $parameters ad] [dict get $parameters as]]
                set perimeters [list [dict get $parameters pd] [dict get $parameters ps]]
                foreach net [list $drain $source] area $areas perimeter $perimeters {
                    lappend junction_list [list $net \
                            [expr {$multiplier * ($area_cap * $area * 1e3 + $side_cap * $perimeter * 1e9)}]]
                }
            }
            default {
                codes::fail "$where: [lindex $words 0] is neither a C element nor a device"
            }
        }
    }
    if {$subcircuits > 1} {
        codes::fail "$path holds $subcircuits subcircuits, a flat netlist holds one"
    }
    if {[llength $capacitors] == 0} {
        codes::fail "$path holds no C element"
    }
    return [list $capacitors $junction_list $nets]
}

# FIGURES

# C elements between net and any net in others, or every one on net when others is empty. An
# element with both ends on one net holds no charge and is left out.
proc wire {net {others {}}} {
    set sum 0.0
    foreach capacitor $::capacitors {
        lassign $capacitor first second value
        if {$first eq $second} {
            continue
        }
        if {$first eq $net} {
            set other $second
        } elseif {$second eq $net} {
            set other $first
        } else {
            continue
        }
        if {[llength $others] == 0 || $other in $others} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

proc junction {net} {
    set sum 0.0
    foreach item $::junction_list {
        lassign $item terminal value
        if {$terminal eq $net} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

proc show {figure value {limit ""}} {
    codes::report $figure $value
    if {$limit eq ""} {
        return
    }
    if {$value <= $limit} {
        puts "$figure at most $limit: met"
    } else {
        puts "$figure at most $limit: missed"
        incr ::missed
    }
}

# REPORT
set options [codes::parse_options $argv {}]
set path [dict get $options path]
if {$path eq ""} {
    codes::fail "usage: netcap.tcl NETLIST"
}
lassign [read_netlist $path] capacitors junction_list nets

set extracted [dict create]
foreach {name net targets} $quiet_nets {
    set net [string tolower $net]
    if {![dict exists $nets $net]} {
        codes::fail "net $name ($net) is not in $path"
    }
    dict set extracted $name $net
}

set missed 0
set ground [dict get $extracted GROUND]
foreach {name - targets} $quiet_nets {
    set label [string tolower $name]
    set net [dict get $extracted $name]
    set limits [dict merge {wire "" total "" ground ""} $targets]
    if {[dict exists $targets wire] || [dict exists $targets total]} {
        show ${label}_wire_ff [wire $net] [dict get $limits wire]
    }
    if {[dict exists $targets total]} {
        show ${label}_junction_ff [junction $net]
        show ${label}_total_ff [expr {[wire $net] + [junction $net]}] [dict get $limits total]
    }
    if {[dict exists $targets ground]} {
        show ${label}_ground_ff [wire $net [list $ground]] [dict get $limits ground]
    }
    if {![dict exists $targets coupling]} {
        continue
    }
    set worst ""
    foreach {other limit} [dict get $targets coupling] {
        set value [wire $net [list [dict get $extracted $other]]]
        show ${label}_[string tolower $other]_coupling_ff $value $limit
        if {$worst eq "" || $value > $worst} {
            set worst $value
            set worst_net $other
        }
    }
    if {[dict size [dict get $targets coupling]] > 1} {
        show ${label}_coupling_worst_ff $worst
        puts "${label}_coupling_worst: $worst_net"
    }
}
codes::report targets_missed $missed
