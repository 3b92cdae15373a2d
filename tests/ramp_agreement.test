source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# The transistor ramp needs signoff's header and netlist, so only its refusals are tested here;
# deck.test covers the step reader and the flattening it uses.

test ramp_agreement-1.1 {without a deck the script fails} -body {
    lassign [run ramp_agreement.tcl] status output
    list $status [string match {*usage: ramp_agreement.tcl DECK*} $output]
} -result {1 1}

test ramp_agreement-1.2 {outside signoff the script fails before any run} -body {
    lassign [run ramp_agreement.tcl benches/ramp_fast_coarse.sp] status output
    list $status [string match {*SIGNOFF_DIR is not set*} $output] [figure $output worst_error_lsb]
} -result {1 1 missing}

test ramp_agreement-1.3 {without signoff's header the script fails before any run} -setup {
    set folder [file join [temporaryDirectory] agreement]
    file mkdir $folder
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.8
} -body {
    lassign [run ramp_agreement.tcl benches/ramp_fast_coarse.sp] status output
    list $status [string match {*SIGNOFF_HEADER does not name a file*} $output] [glob -nocomplain -dir $folder *]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    file delete -force $folder
} -result {1 1 {}}

test ramp_agreement-1.4 {a deck without a ramp step fails} -setup {
    set folder [file join [temporaryDirectory] agreement]
    file mkdir $folder
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.8
} -body {
    lassign [run ramp_agreement.tcl tests/cases/deck/ramp_none.sp] status output
    list $status [string match {*sets the ramp's step (.param step=) 0 times*} $output]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    file delete -force $folder
} -result {1 1}

cleanupTests
