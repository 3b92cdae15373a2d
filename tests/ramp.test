source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# KNOWN TRANSITIONS

test ramp-1.1 {transitions moved by known amounts are found} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_shift_a.dat]] status output
    list $status [near [figure $output transition_3_v] 0.63] [near [figure $output transition_12_v] 1.115] \
            [near [figure $output worst_error_lsb] 0.4] [figure $output conversions] \
            [figure $output missing_codes] [figure $output gross_errors]
} -result {0 1 1 1 32 0 0}

test ramp-1.2 {the worst transition is found when it comes last} -body {
    lassign [run ramp.tcl -vdd 1.8 [file join $cases ramp_shift_b.dat]] status output
    list $status [near [figure $output transition_3_v] 0.665] [near [figure $output transition_12_v] 1.08] \
            [near [figure $output worst_error_lsb] 0.4]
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
    list $status [near [figure $output transition_5_v] 0.76] [near [figure $output worst_error_lsb] 0.2]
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
    list $status [near [figure $output transition_9_v] 0.94] [near [figure $output worst_error_lsb] 0.2]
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

cleanupTests
