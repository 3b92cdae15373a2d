source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# KNOWN MARGINS

test margin-1.1 {the smaller margin is found in the first file} -body {
    lassign [run margin.tcl [file join $cases margin_a]] status output
    list $status [near [figure $output pm_fast] 62.5] [near [figure $output pm_slow] 74.0] \
            [near [figure $output phase_margin_deg] 62.5]
} -result {0 1 1 1}

test margin-1.2 {the smaller margin is found in the last file} -body {
    lassign [run margin.tcl [file join $cases margin_b]] status output
    list $status [near [figure $output pm_fast] 74.0] [near [figure $output pm_slow] 62.5] \
            [near [figure $output phase_margin_deg] 62.5]
} -result {0 1 1 1}

test margin-1.3 {a phase wrapped before the crossing gives a negative margin} -body {
    lassign [run margin.tcl [file join $cases margin_wrap]] status output
    list $status [near [figure $output phase_margin_deg] -20.0]
} -result {0 1}

test margin-1.4 {the folder defaults to SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) [file join $cases margin_b]
} -body {
    lassign [run margin.tcl] status output
    list $status [near [figure $output phase_margin_deg] 62.5]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 1}

# INPUTS THAT MUST FAIL

test margin-2.1 {a gain that never falls through 0 dB fails} -body {
    lassign [run margin.tcl [file join $cases margin_flat]] status output
    list $status [string match {*never falls through 0 dB*} $output] [figure $output phase_margin_deg]
} -result {1 1 missing}

test margin-2.2 {a gain under 0 dB at the lowest frequency fails} -body {
    lassign [run margin.tcl [file join $cases margin_low]] status output
    list $status [string match {*lowest frequency*} $output]
} -result {1 1}

test margin-2.3 {a garbled field fails} -body {
    lassign [run margin.tcl [file join $cases margin_garbled]] status output
    list $status [string match {*is not a number*} $output]
} -result {1 1}

test margin-2.4 {a missing column fails} -body {
    lassign [run margin.tcl [file join $cases margin_nophase]] status output
    list $status [string match {*no column 'phase_deg'*} $output]
} -result {1 1}

test margin-2.5 {a folder without loop files fails} -setup {
    set folder [makeDirectory margin_empty]
} -body {
    lassign [run margin.tcl $folder] status output
    list $status [string match {*no az_*} $output]
} -cleanup {
    removeDirectory margin_empty
} -result {1 1}

test margin-2.6 {a missing folder fails} -body {
    lassign [run margin.tcl [file join $cases no_such_folder]] status output
    list $status [string match {*no folder*} $output]
} -result {1 1}

cleanupTests
