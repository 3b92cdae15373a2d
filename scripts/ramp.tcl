source [file join [file dirname [file normalize [info script]]] codes.tcl]

# OPTIONS
set settings [codes::converter_options $argv ramp.dat]
dict with settings {}

# CONVERSIONS
set columns [codes::read_columns $path [list time trk vin valid {*}[codes::code_columns $bits]]]
set conversions [codes::conversions $columns $vdd $latency $bits $lead]
set codes [lmap conversion $conversions {lindex $conversion 1}]

# MISSING CODES AND GROSS ERRORS
set missing 0
for {set code 0} {$code <= $top} {incr code} {
    if {[lsearch -exact -integer $codes $code] < 0} {
        incr missing
    }
}
set gross 0
foreach conversion $conversions {
    lassign $conversion vin code
    if {abs($code - [codes::ideal_code $vin $vlow $lsb $bits]) > 1} {
        incr gross
    }
}

# TRANSITIONS
# Code density: with the samples sorted by input, transition k lies between the last sample
# below position count(code < k) and the first at or above it. The midpoint is reported, and the
# error bound adds half of that gap because the transition can be anywhere within it.
set sorted [lsort -real -index 0 $conversions]
set count [llength $sorted]
set transitions {}
set unresolved {}
for {set k 1} {$k <= $top} {incr k} {
    set position 0
    foreach code $codes {
        if {$code < $k} {
            incr position
        }
    }
    if {$position == 0 || $position == $count} {
        lappend unresolved $k
        continue
    }
    set below [lindex $sorted [expr {$position - 1}] 0]
    set above [lindex $sorted $position 0]
    dict set transitions $k [list [expr {($below + $above) / 2.0}] [expr {$above - $below}]]
}

# REPORT
codes::print_codes codes $codes
codes::report conversions $count
codes::report missing_codes $missing
codes::report gross_errors $gross
set worst 0.0
set widest 0.0
dict for {k transition} $transitions {
    lassign $transition level gap
    codes::report transition_${k}_v $level
    set error [expr {(abs($level - ($vlow + $k * $lsb)) + $gap / 2.0) / $lsb}]
    if {$error > $worst} {
        set worst $error
    }
    if {$gap / $lsb > $widest} {
        set widest [expr {$gap / $lsb}]
    }
}
if {[llength $unresolved] > 0} {
    codes::fail "too few conversions to place transition(s) [join $unresolved {, }]:\
            the input never reaches both sides"
}
codes::report worst_error_lsb $worst
codes::report worst_gap_lsb $widest
