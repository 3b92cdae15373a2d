source [file join [file dirname [file normalize [info script]]] codes.tcl]

# OPTIONS
set options [codes::parse_options $argv {vdd "" expect ""}]
set vdd [codes::vdd_option $options]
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
set worst 0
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

    # Sample clock of each strobe: CLK rises since the release, four to a sample clock.
    set readings {}
    foreach strobe $strobes {
        lassign $strobe rise middle
        if {$rise <= $release || $rise >= $close} {
            continue
        }
        set edges 0
        foreach edge $clock_edges {
            if {$edge > $release && $edge <= $rise} {
                incr edges
            }
        }
        set sample [expr {($edges + 3) / 4}]
        lappend readings [list $sample [codes::code_at $columns $vdd 4 $middle]]
    }
    if {[llength $readings] < 4} {
        codes::fail [format "the window released at %.4g s has %d strobes, at least 4 are needed" \
                $release [llength $readings]]
    }

    # Walk back from the last strobe while the code holds its final value. A window that ends on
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
    codes::report wake_samples_$window $settled
    codes::report steady_code_$window $steady
    if {$settled > $worst} {
        set worst $settled
    }
}

codes::report wake_samples $worst
