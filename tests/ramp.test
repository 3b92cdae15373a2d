source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# KNOWN TRANSITIONS

test ramp-1.1 {transitions moved by known amounts are found} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_shift_a.dat]] status output
    list $status [near [figure $output transition_3_v] 0.63] [near [figure $output transition_12_v] 1.115] \
            [near [figure $output worst_error_lsb] 0.44] [figure $output conversions] \
            [figure $output missing_codes] [figure $output gross_errors]
} -result {0 1 1 1 32 0 0}

test ramp-1.2 {the worst transition is found when it comes last} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_shift_b.dat]] status output
    list $status [near [figure $output transition_3_v] 0.665] [near [figure $output transition_12_v] 1.08] \
            [near [figure $output worst_error_lsb] 0.44]
} -result {0 1 1 1}

test ramp-1.3 {unmoved transitions sit on their ideal points} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_shift_a.dat]] status output
    set wrong {}
    for {set k 1} {$k <= 15} {incr k} {
        if {$k in {3 12}} {
            continue
        }
        if {![near [figure $output transition_${k}_v] [expr {0.5 + 0.05 * $k}]]} {
            lappend wrong $k
        }
    }
    set wrong
} -result {}

test ramp-1.4 {the codes are printed on lines without an equals sign} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_shift_a.dat]] status output
    set codes {}
    foreach line [split $output \n] {
        if {[regexp {^codes: (.*)$} $line -> values]} {
            if {[string first = $line] >= 0} {
                return "equals sign in $line"
            }
            lappend codes {*}$values
        }
    }
    set codes
} -result {0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 10 10 11 11 12 12 13 13 14 14 15 15}

# SUPPLY, LATENCY AND DEFAULTS

test ramp-2.1 {the sampling instant is the trk fall through vdd/2} -body {
    lassign [run ramp.tcl -vdd 1.2 [file join $cases ramp_vdd.dat]] status output
    list $status [near [figure $output transition_5_v] 0.76] [near [figure $output worst_error_lsb] 0.24]
} -result {0 1 1}

test ramp-2.2 {the supply defaults to SIGNOFF_VDD} -setup {
    set env(SIGNOFF_VDD) 1.2
} -body {
    lassign [run ramp.tcl [file join $cases ramp_vdd.dat]] status output
    list $status [near [figure $output transition_5_v] 0.76]
} -cleanup {
    unset env(SIGNOFF_VDD)
} -result {0 1}

test ramp-2.3 {the file defaults to ramp.dat in SIGNOFF_DIR} -setup {
    set folder [makeDirectory ramp_default]
    file copy -force [file join $cases ramp_shift_b.dat] [file join $folder ramp.dat]
    set env(SIGNOFF_DIR) $folder
} -body {
    lassign [run ramp.tcl -vdd 1.8] status output
    list $status [near [figure $output transition_12_v] 1.08]
} -cleanup {
    unset env(SIGNOFF_DIR)
    removeDirectory ramp_default
} -result {0 1}

test ramp-2.4 {codes two periods late are paired with -latency 2} -body {
    lassign [run ramp.tcl -vdd 1.8 -latency 2 [file join $cases ramp_latency.dat]] status output
    list $status [near [figure $output transition_9_v] 0.94] [near [figure $output worst_error_lsb] 0.24]
} -result {0 1 1}

test ramp-2.5 {a strobe without an instant at the given latency fails} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_latency.dat]] status output
    list $status [string match {*no sampling instant*} $output]
} -result {1 1}

# GROSS ERRORS AND MISSING CODES

test ramp-3.1 {conversions two or more codes off and a missing code are counted} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_gross.dat]] status output
    list $status [figure $output conversions] [figure $output gross_errors] [figure $output missing_codes]
} -result {0 40 2 1}

# INPUTS THAT MUST FAIL

test ramp-4.1 {a missing file fails} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases no_such.dat]] status output
    list $status [string match {*no data file*} $output]
} -result {1 1}

test ramp-4.2 {a missing column fails} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_novalid.dat]] status output
    list $status [string match {*no column 'valid'*} $output]
} -result {1 1}

test ramp-4.3 {a garbled field fails} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_garbled.dat]] status output
    list $status [string match {*is not a number*} $output]
} -result {1 1}

test ramp-4.4 {a short row fails} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_short_row.dat]] status output
    list $status [string match {*fields*} $output]
} -result {1 1}

test ramp-4.5 {a converter stuck at code 0 fails for want of transitions} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_stuck.dat]] status output
    list $status [string match {*too few conversions*} $output] [figure $output worst_error_lsb]
} -result {1 1 missing}

test ramp-4.6 {a single sampling instant fails} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_short.dat]] status output
    list $status [string match {*fewer than two sampling instants*} $output]
} -result {1 1}

test ramp-4.7 {no supply given fails} -body {
    lassign [run ramp.tcl [file join $cases ramp_shift_a.dat]] status output
    list $status [string match {*no supply*} $output]
} -result {1 1}

test ramp-4.8 {an unknown option fails} -body {
    lassign [run ramp.tcl -vdd 1.8 -vhigh 1.3 [file join $cases ramp_shift_a.dat]] status output
    list $status [string match {*unknown option*} $output]
} -result {1 1}

test ramp-4.9 {a lead of zero fails} -body {
    lassign [run ramp.tcl -vdd 1.8 -lead 0 [file join $cases ramp_shift_a.dat]] status output
    list $status [string match {*-lead must be positive*} $output]
} -result {1 1}

test ramp-4.10 {a negative lead fails} -body {
    lassign [run ramp.tcl -vdd 1.8 -lead -0.2e-9 [file join $cases ramp_shift_a.dat]] status output
    list $status [string match {*-lead must be positive*} $output]
} -result {1 1}

test ramp-4.11 {a lead that is not a number fails} -body {
    lassign [run ramp.tcl -vdd 1.8 -lead 0.2ns [file join $cases ramp_shift_a.dat]] status output
    list $status [string match {*-lead must be a number*} $output]
} -result {1 1}

test ramp-4.12 {a lead over a quarter period fails} -body {
    lassign [run ramp.tcl -vdd 1.8 -lead 2.6e-9 [file join $cases ramp_shift_a.dat]] status output
    list $status [string match {*under a quarter of the sample period*} $output] \
            [figure $output worst_error_lsb]
} -result {1 1 missing}

# ERROR BOUND

test ramp-5.1 {the bound adds half the gap to the midpoint error of a uniform ramp} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_step.dat]] status output
    list $status [near [figure $output transition_1_v] 0.55] [near [figure $output transition_2_v] 0.61] \
            [near [figure $output transition_15_v] 1.24] [near [figure $output worst_error_lsb] 0.5] \
            [near [figure $output worst_gap_lsb] 0.6]
} -result {0 1 1 1 1 1}

test ramp-5.2 {a wide gap outweighs a larger midpoint error when it comes first} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_gap_a.dat]] status output
    list $status [near [figure $output transition_4_v] 0.69] [near [figure $output transition_11_v] 1.07] \
            [near [figure $output worst_error_lsb] 0.5] [near [figure $output worst_gap_lsb] 0.6]
} -result {0 1 1 1 1}

test ramp-5.3 {a wide gap outweighs a larger midpoint error when it comes last} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_gap_b.dat]] status output
    list $status [near [figure $output transition_4_v] 0.72] [near [figure $output transition_11_v] 1.04] \
            [near [figure $output worst_error_lsb] 0.5] [near [figure $output worst_gap_lsb] 0.6]
} -result {0 1 1 1 1}

test ramp-5.4 {the gap of a fine ramp is its step} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_shift_a.dat]] status output
    list $status [near [figure $output worst_gap_lsb] 0.08]
} -result {0 1}

# INPUT READ AHEAD OF THE GATE KICK

# Transitions of ramp_shift_a or ramp_glitch that are not at their true points plus offset
proc misplaced {output {offset 0.0}} {
    set result {}
    for {set k 1} {$k <= 15} {incr k} {
        set true [expr {0.5 + 0.05 * $k + ($k == 3 ? -0.02 : 0.0) + ($k == 12 ? 0.015 : 0.0)}]
        if {![near [figure $output transition_${k}_v] [expr {$true + $offset}]]} {
            lappend result $k
        }
    }
    return $result
}

test ramp-6.1 {a kick at every sampling instant leaves the transitions in place} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_glitch.dat]] status output
    list $status [misplaced $output] [near [figure $output worst_error_lsb] 0.44]
} -result {0 {} 1}

test ramp-6.2 {read at the trk crossing, the kick pulls every transition 29.5 mV low} -body {
    lassign [run ramp.tcl -vdd 1.8 -lead 1e-12 [file join $cases ramp_shift_a.dat]] clean_status clean
    lassign [run ramp.tcl -vdd 1.8 -lead 1e-12 [file join $cases ramp_glitch.dat]] status output
    list $clean_status [misplaced $clean] $status [misplaced $output -0.0295]
} -result {0 {} 0 {}}

test ramp-6.3 {a lead just under a quarter period is accepted} -body {
    lassign [run ramp.tcl -vdd 1.8 -lead 2.4e-9 [file join $cases ramp_shift_a.dat]] status output
    list $status [figure $output conversions]
} -result {0 32}

cleanupTests
