source [file join [file dirname [file normalize [info script]]] codes.tcl]

# OPTIONS
set options [codes::parse_options $argv {
    corner "" csv "" choose "" overdrive 0.15 m 1.87 l 0.35 bits 4 range 0.8 swing 1.8 stages 3
}]
set columns {m L V1 A1 Av Td overdrive current}

# POINTS
proc tag {m l} {
    format "m%02dl%02d" [expr {round($m * 10)}] [expr {round($l * 100)}]
}

proc check_point {where point} {
    lassign $point m l v1 a1 av td overdrive current
    foreach {name value} [list m $m L $l A1 $a1 Av $av Td $td current $current] {
        if {$value <= 0} {
            codes::fail "$where: $name = $value is not positive"
        }
    }
    if {$av > $a1} {
        codes::fail "$where: Av = $av exceeds A1 = $a1"
    }
}

# CORNER TABLE
# Turn the deck's sweep.dat into one CSV a corner and print every point's figures.
proc write_table {options columns} {
    set corner [dict get $options corner]
    if {$corner eq ""} {
        if {![info exists ::env(SIGNOFF_CORNER)] || $::env(SIGNOFF_CORNER) eq ""} {
            codes::fail "no corner given: use -corner or set SIGNOFF_CORNER"
        }
        set corner $::env(SIGNOFF_CORNER)
    }
    if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
        codes::fail "corner '$corner' is not a plain name"
    }
    set path [codes::data_path $options sweep.dat]
    set data [codes::read_columns $path [list point {*}$columns]]

    set rows {}
    set names {}
    set count [llength [dict get $data point]]
    for {set index 0} {$index < $count} {incr index} {
        set point [lmap name $columns {lindex [dict get $data $name] $index}]
        check_point "$path point [expr {$index + 1}]" $point
        set name [tag [lindex $point 0] [lindex $point 1]]
        if {$name in $names} {
            codes::fail "$path: point $name appears twice"
        }
        lappend names $name
        lappend rows $point
    }

    set text "# scripts/sweep.tcl from benches/sweep.sp at $corner: L in um, V1 and overdrive in V,"
    append text " Td in ns, current in uA\n[join $columns ,]\n"
    foreach point $rows {
        lassign $point m l v1 a1 av td overdrive current
        append text [format "%.3g,%.3g,%.5g,%.5g,%.5g,%.5g,%.5g,%.5g\n" \
                $m $l $v1 $a1 $av $td $overdrive $current]
    }
    set folder [dict get $options csv]
    if {$folder ne ""} {
        file mkdir $folder
        set channel [open [file join $folder $corner.csv] w]
        puts -nonewline $channel $text
        close $channel
    }

    foreach point $rows {
        lassign $point m l v1 a1 av td overdrive current
        set name [tag $m $l]
        codes::report v1_$name $v1
        codes::report a1_$name $a1
        codes::report av_$name $av
        codes::report td_ns_$name $td
        codes::report overdrive_v_$name $overdrive
        codes::report current_ua_$name $current
    }
}

# CSV OF ONE CORNER
proc read_table {path columns} {
    if {[catch {open $path r} channel]} {
        codes::fail "cannot read $path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    set lines [lsearch -all -inline -not -regexp $lines {^\s*(#.*)?$}]
    if {[lindex $lines 0] ne [join $columns ,]} {
        codes::fail "$path: the header is '[lindex $lines 0]', not '[join $columns ,]'"
    }
    set table [dict create]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set point [split $line ,]
        if {[llength $point] != [llength $columns]} {
            codes::fail "$path row $row: [llength $point] fields, the header has [llength $columns]"
        }
        foreach field $point {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                codes::fail "$path row $row: '$field' is not a number"
            }
        }
        check_point "$path row $row" $point
        set name [tag [lindex $point 0] [lindex $point 1]]
        if {[dict exists $table $name]} {
            codes::fail "$path: point $name appears twice"
        }
        dict set table $name $point
    }
    if {[dict size $table] == 0} {
        codes::fail "$path holds no points"
    }
    return $table
}

proc spread {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    expr {100.0 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $mean}
}

proc factorial {n} {
    set result 1
    for {set k 2} {$k <= $n} {incr k} {
        set result [expr {$result * $k}]
    }
    return $result
}

# CHOICE OVER THE CORNERS
# A point's cost is the spread of A1 plus the spread of Td over the corners, each in percent of
# its mean. A point is left out where, at any corner, its switch overdrive falls below the bound
# or its chain gain Av^N falls short of A_t = swing 2^bits / range (Fotouhi's eq. (1)). Of equal
# costs the larger m wins, since it biases V1 lower.
proc choose {options columns} {
    set folder [dict get $options choose]
    if {![file isdirectory $folder]} {
        codes::fail "no folder $folder"
    }
    set paths [lsort [glob -nocomplain -directory $folder *.csv]]
    if {[llength $paths] < 2} {
        codes::fail "$folder holds [llength $paths] corner tables, at least two are needed"
    }
    foreach name {overdrive m l bits range swing stages} {
        set $name [codes::number_option $options $name]
    }
    if {$bits < 1 || $range <= 0 || $swing <= 0 || $stages < 1 || $stages != int($stages)} {
        codes::fail "-bits and -stages must be at least 1, -range and -swing positive"
    }
    set stages [expr {int($stages)}]

    set corners {}
    set tables [dict create]
    foreach path $paths {
        set corner [file rootname [file tail $path]]
        lappend corners $corner
        dict set tables $corner [read_table $path $columns]
    }
    set names [lsort [dict keys [dict get $tables [lindex $corners 0]]]]
    foreach corner $corners {
        if {[lsort [dict keys [dict get $tables $corner]]] ne $names} {
            codes::fail "$corner.csv does not hold the same points as [lindex $corners 0].csv"
        }
    }
    set present [tag $m $l]
    if {$present ni $names} {
        codes::fail "the present point m = $m, L = $l is not in the tables"
    }

    # COST PER POINT
    set target [expr {$swing * (1 << int($bits)) / $range}]
    set best ""
    set kept 0
    foreach name $names {
        set gains {}
        set delays {}
        set lowest ""
        set weakest ""
        foreach corner $corners {
            lassign [dict get $tables $corner $name] point_m - - a1 av td switch
            lappend gains $a1
            lappend delays $td
            if {$lowest eq "" || $switch < $lowest} {
                set lowest $switch
            }
            if {$weakest eq "" || $av < $weakest} {
                set weakest $av
            }
        }
        set cost [expr {[spread $gains] + [spread $delays]}]
        dict set summary $name [list [spread $gains] [spread $delays] $lowest]
        if {$lowest < $overdrive || pow($weakest, $stages) < $target} {
            continue
        }
        incr kept
        if {$best eq "" || $cost < $best_cost - 1e-9
                || (abs($cost - $best_cost) <= 1e-9 && $point_m > $best_m)} {
            set best $name
            set best_cost $cost
            set best_m $point_m
        }
    }
    if {$best eq ""} {
        codes::fail "no point keeps an overdrive of $overdrive V and a chain gain of $target at every corner"
    }
    codes::report points_kept $kept

    # TIME TO DECIDE
    # T_pd(N) is Fotouhi's eq. (3) with t1 = Td/Av, the time for one stage to pass its own input
    # on to the next gate, so that the coupling loss of eq. (17) is counted. N_opt is searched
    # among the N whose chain gain Av^N reaches A_t of eq. (1), since eq. (3) holds only there.
    foreach {label name} [list chosen $best present $present] {
        lassign [dict get $tables [lindex $corners 0] $name] point_m point_l
        lassign [dict get $summary $name] spread_gain spread_delay lowest
        codes::report ${label}_m $point_m
        codes::report ${label}_l_um $point_l
        codes::report ${label}_spread_a1_pct $spread_gain
        codes::report ${label}_spread_td_pct $spread_delay
        codes::report ${label}_overdrive_min_v $lowest
        foreach corner $corners {
            lassign [dict get $tables $corner $name] - - - - av td
            set t1 [expr {$td / $av}]
            set nopt ""
            for {set n 1} {$n <= 12} {incr n} {
                if {pow($av, $n) < $target} {
                    continue
                }
                set time [expr {$t1 * pow($target * [factorial $n], 1.0 / $n)}]
                if {$nopt eq "" || $time < $fastest} {
                    set nopt $n
                    set fastest $time
                }
            }
            set time [expr {$t1 * pow($target * [factorial $stages], 1.0 / $stages)}]
            codes::report ${label}_t1_ps_$corner [expr {1e3 * $t1}]
            codes::report ${label}_chain_gain_$corner [expr {pow($av, $stages)}]
            codes::report ${label}_tpd_ns_$corner $time
            if {$nopt eq ""} {
                puts "${label} at $corner: Av^N never reaches A_t = $target up to N = 12"
                continue
            }
            codes::report ${label}_nopt_$corner $nopt
            codes::report ${label}_tpd_nopt_ns_$corner $fastest
        }
    }
}

if {[dict get $options choose] ne ""} {
    choose $options $columns
} else {
    write_table $options $columns
}
