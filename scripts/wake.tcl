source [file join [file dirname [file normalize [info script]]] codes.tcl]

# OPTIONS
set options [codes::parse_options $argv {vdd "" expect "" latency 3}]
set vdd [codes::vdd_option $options]
set latency [dict get $options latency]
if {![regexp {^[0-9]+$} $latency] || ![string is integer -strict $latency]} {
    codes::fail "-latency must be a whole number of sample clocks, not '$latency'"
}
scan $latency %d latency
set path [codes::data_path $options wake.dat]
set half [expr {$vdd / 2.0}]

# WINDOWS
# Each release (PD falling) opens a window that runs to the next PD rise or the end of the data.
set columns [codes::read_columns $path [list time pd clk valid {*}[codes::code_columns 4]]]
set times [dict get $columns time]
set releases [codes::crossings $times [dict get $columns pd] $half fall]
set entries [codes::crossings $times [dict get $columns pd] $half rise]
set clock_edges [codes::crossings $times [dict get $columns clk] $half rise]
set strobes [codes::strobes $columns $vdd]
if {[llength $releases] == 0} {
    codes::fail "PD never falls through $half V: no wake to judge"
}
set period ""
if {[llength $clock_edges] >= 2} {
    set period [codes::median_spacing $clock_edges]
}

# EXPECTED CODES
# With -expect (one code a window, comma-separated) a window settles only on its expected code,
# so a converter that wakes to a wrong but steady code is not counted as awake.
set expected {}
if {[dict get $options expect] ne ""} {
    foreach word [split [dict get $options expect] ,] {
        if {![string is integer -strict $word] || $word < 0 || $word > 15} {
            codes::fail "-expect takes codes 0 to 15 separated by commas, not '[dict get $options expect]'"
        }
        lappend expected $word
    }
    if {[llength $expected] != [llength $releases]} {
        codes::fail "-expect gives [llength $expected] codes for [llength $releases] windows"
    }
}

# WAKE COUNT PER WINDOW
set figures {}
set sequences {}
set worst 0
set unsettled_total 0
set window 0
foreach release $releases {
    incr window
    set close [lindex $times end]
    foreach entry $entries {
        if {$entry > $release} {
            set close $entry
            break
        }
    }
    set rises {}
    foreach edge $clock_edges {
        if {$edge > $release} {
            lappend rises $edge
        }
    }

    # Strobes and their sample clocks
    set strobed {}
    foreach strobe $strobes {
        lassign $strobe rise middle
        if {$rise <= $release || $rise >= $close} {
            continue
        }
        set count 0
        foreach edge $rises {
            if {$edge <= $rise} {
                incr count
            }
        }
        lappend strobed [list [expr {($count + 3) / 4}] [codes::code_at $columns $vdd 4 $middle]]
    }
    if {[llength $strobed] < 4} {
        codes::fail [format "the window released at %.4g s has %d strobes, at least 4 are needed" \
                $release [llength $strobed]]
    }

    # Code at every sample clock
    # CODE is read between rises 4j and 4j+1, after an update at any of rises 4j-3 to 4j. When
    # rise 4j+1 does not come before the window closes, CLK may have stopped, so the reading is
    # taken half a median period after rise 4j instead.
    set readings {}
    for {set sample [expr {$latency + 1}]} {4 * $sample <= [llength $rises]} {incr sample} {
        set rise [lindex $rises [expr {4 * $sample - 1}]]
        set next [lindex $rises [expr {4 * $sample}]]
        if {$next ne "" && $next < $close} {
            set instant [expr {($rise + $next) / 2.0}]
        } else {
            set instant [expr {$rise + $period / 2.0}]
        }
        if {$instant >= $close} {
            break
        }
        lappend readings [list $sample [codes::code_at $columns $vdd 4 $instant]]
    }
    if {[llength $readings] == 0} {
        codes::fail [format "the window released at %.4g s has no code to read from sample clock %d on" \
                $release [expr {$latency + 1}]]
    }

    # Walk back from the last reading while the code holds its final value. A window that ends on
    # another code than the expected one has not settled, and counts one sample clock past its end.
    set steady [lindex $readings end 1]
    set settled [lindex $readings end 0]
    if {[llength $expected] > 0} {
        set steady [lindex $expected $window-1]
        if {[lindex $readings end 1] != $steady} {
            set settled [expr {[lindex $readings end 0] + 1}]
            puts "window $window: last code [lindex $readings end 1], expected $steady"
        }
    }
    for {set index [expr {[llength $readings] - 1}]} {$index >= 0} {incr index -1} {
        lassign [lindex $readings $index] sample code
        if {$code != $steady} {
            break
        }
        set settled $sample
    }

    # Strobes off the steady code
    set unsettled 0
    foreach pair $strobed {
        if {[lindex $pair 1] != $steady} {
            incr unsettled
        }
    }

    lappend sequences "window $window codes from sample clock [lindex $readings 0 0]:\
 [join [lmap pair $readings {lindex $pair 1}]]"
    lappend sequences "window $window strobes at sample clocks:\
 [join [lmap pair $strobed {lindex $pair 0}]]"
    lappend figures wake_samples_$window $settled steady_code_$window $steady \
            unsettled_strobes_$window $unsettled first_strobe_$window [lindex $strobed 0 0]
    set worst [expr {max($worst, $settled)}]
    incr unsettled_total $unsettled
}

# RESULTS
# Figures go out only when every window could be judged.
foreach line $sequences {
    puts $line
}
foreach {name value} $figures {
    codes::report $name $value
}
codes::report wake_samples $worst
codes::report unsettled_strobes $unsettled_total
