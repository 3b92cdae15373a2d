source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# KNOWN WAKE COUNTS

test wake-1.1 {the slower window is the worst when it comes first} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_a.dat]] status output
    list $status [figure $output wake_samples] [figure $output wake_samples_1] \
            [figure $output wake_samples_2] [figure $output steady_code_1] [figure $output steady_code_2]
} -result {0 7 7 4 9 4}

test wake-1.2 {the slower window is the worst when it comes last} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_b.dat]] status output
    list $status [figure $output wake_samples] [figure $output wake_samples_1] \
            [figure $output wake_samples_2] [figure $output steady_code_1] [figure $output steady_code_2]
} -result {0 7 4 7 4 9}

test wake-1.3 {the supply and the file default to SIGNOFF_VDD and SIGNOFF_DIR} -setup {
    set folder [makeDirectory wake_default]
    file copy -force [file join $cases wake_b.dat] [file join $folder wake.dat]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.8
} -body {
    lassign [run wake.tcl] status output
    list $status [figure $output wake_samples]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    removeDirectory wake_default
} -result {0 7}

# INPUTS THAT MUST FAIL

test wake-2.1 {a window with three strobes fails} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_few.dat]] status output
    list $status [string match {*3 strobes*} $output] [figure $output wake_samples]
} -result {1 1 missing}

test wake-2.2 {no release fails} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_nopd.dat]] status output
    list $status [string match {*never falls*} $output]
} -result {1 1}

test wake-2.3 {a missing file fails} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases no_such.dat]] status output
    list $status [string match {*no data file*} $output]
} -result {1 1}

test wake-2.4 {a missing column fails} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_noclk.dat]] status output
    list $status [string match {*no column 'clk'*} $output]
} -result {1 1}

test wake-2.5 {a garbled field fails} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_garbled.dat]] status output
    list $status [string match {*is not a number*} $output]
} -result {1 1}

# EXPECTED CODES

test wake-3.1 {expected codes that the windows reach leave the counts as they are} -body {
    lassign [run wake.tcl -vdd 1.8 -expect 9,4 [file join $cases wake_a.dat]] status output
    list $status [figure $output wake_samples] [figure $output wake_samples_1] [figure $output wake_samples_2]
} -result {0 7 7 4}

test wake-3.2 {a window that ends on another code counts one sample clock past its last strobe} -body {
    lassign [run wake.tcl -vdd 1.8 -expect 9,5 [file join $cases wake_a.dat]] status output
    list $status [figure $output wake_samples] [figure $output wake_samples_1] \
            [figure $output wake_samples_2] [figure $output steady_code_2]
} -result {0 9 7 9 5}

test wake-3.3 {the unsettled window is the worst when it comes first} -body {
    lassign [run wake.tcl -vdd 1.8 -expect 8,9 [file join $cases wake_b.dat]] status output
    list $status [figure $output wake_samples] [figure $output wake_samples_1] [figure $output wake_samples_2]
} -result {0 9 9 7}

test wake-3.4 {the unsettled window is the worst when it comes last} -body {
    lassign [run wake.tcl -vdd 1.8 -expect 4,8 [file join $cases wake_b.dat]] status output
    list $status [figure $output wake_samples] [figure $output wake_samples_1] [figure $output wake_samples_2]
} -result {0 12 4 12}

test wake-3.5 {a garbled expected code fails} -body {
    lassign [run wake.tcl -vdd 1.8 -expect 9,x [file join $cases wake_a.dat]] status output
    list $status [string match {*-expect takes*} $output] [figure $output wake_samples]
} -result {1 1 missing}

test wake-3.6 {one expected code for two windows fails} -body {
    lassign [run wake.tcl -vdd 1.8 -expect 9 [file join $cases wake_a.dat]] status output
    list $status [string match {*1 codes for 2 windows*} $output] [figure $output wake_samples]
} -result {1 1 missing}

cleanupTests
