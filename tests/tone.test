source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# KNOWN CODE ERRORS

test tone-1.1 {the larger error is found when it is negative and comes last} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_a.dat]] status output
    list $status [figure $output conversions] [figure $output worst_code_error]
} -result {0 40 3}

test tone-1.2 {the larger error is found when it is negative and comes first} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_b.dat]] status output
    list $status [figure $output conversions] [figure $output worst_code_error]
} -result {0 40 3}

test tone-1.3 {ideal codes of a near-Nyquist tone give no error} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_exact.dat]] status output
    list $status [figure $output worst_code_error]
} -result {0 0}

test tone-1.4 {the codes are printed in order on lines without an equals sign} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_a.dat]] status output
    set codes {}
    foreach line [split $output \n] {
        if {[regexp {^codes: ([^=]*)$} $line -> values]} {
            lappend codes {*}$values
        }
    }
    list [llength $codes] [lrange $codes 0 5] [lindex $codes 11]
} -result {40 {10 8 7 12 1 15} 4}

test tone-1.5 {a kick at every sampling instant gives no error} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_glitch.dat]] status output
    list $status [figure $output worst_code_error]
} -result {0 0}

test tone-1.6 {read at the trk crossing, the kick costs a code} -body {
    lassign [run tone.tcl -vdd 1.8 -lead 1e-12 [file join $cases tone_glitch.dat]] status output
    list $status [figure $output worst_code_error]
} -result {0 1}

# INPUTS THAT MUST FAIL

test tone-2.1 {a missing file fails} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases no_such.dat]] status output
    list $status [string match {*no data file*} $output]
} -result {1 1}

test tone-2.2 {a missing column fails} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases ramp_novalid.dat]] status output
    list $status [string match {*no column 'valid'*} $output]
} -result {1 1}

test tone-2.3 {a garbled field fails} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases ramp_garbled.dat]] status output
    list $status [string match {*is not a number*} $output]
} -result {1 1}

test tone-2.4 {a lead of zero fails} -body {
    lassign [run tone.tcl -vdd 1.8 -lead 0 [file join $cases tone_exact.dat]] status output
    list $status [string match {*-lead must be positive*} $output]
} -result {1 1}

test tone-2.5 {a lead over a quarter period fails} -body {
    lassign [run tone.tcl -vdd 1.8 -lead 2.6e-9 [file join $cases tone_exact.dat]] status output
    list $status [string match {*under a quarter of the sample period*} $output] \
            [figure $output worst_code_error]
} -result {1 1 missing}

cleanupTests
