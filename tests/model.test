source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# Run model.tcl on a parameter file of tests/cases in a scratch folder, as signoff would with
# the block runs done.
proc model_run {params args} {
    set folder [file join [tcltest::temporaryDirectory] model_run]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    try {
        return [run model.tcl -params [file join $::cases $params] {*}$args]
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    }
}

# Run a body in a child tclsh that has sourced scripts/model_runs.tcl.
proc with_model {body} {
    set script "source [list [file join $::root scripts model_runs.tcl]]\n$body"
    set status 0
    if {[catch {exec [info nameofexecutable] << $script 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    return [list $status $output]
}

# KNOWN CONVERTERS

test model-1.1 {an ideal converter's tone has the ideal SNDR of its own inputs} -body {
    lassign [model_run params_ideal.txt] status output
    list $status [figure $output tap8_v] [figure $output trip_fast_top_mv] \
            [figure $output worst_code_error] \
            [expr {[figure $output sndr_db] eq [figure $output ideal_sndr_db]}] \
            [expr {[figure $output sndr_db] > 25.5 && [figure $output sndr_db] < 26.5}]
} -result {0 0.9 0 0 1 1}

test model-1.2 {taps crowded by a long ladder segment lose SNDR far below the row} -body {
    lassign [model_run params_crowded.txt] status output
    set sndr [figure $output sndr_db]
    list $status [figure $output tap9_v] [expr {$sndr < 20}] [expr {[figure $output ideal_sndr_db] > 25.5}] \
            [expr {[figure $output worst_code_error] >= 2}]
} -result {0 1.076 1 1 1}

# INPUTS THAT MUST FAIL

test model-2.1 {a parameter file with a name missing fails before the model runs} -body {
    lassign [model_run params_missing.txt] status output
    list $status [string match {*no wake_tau_ns*} $output] [figure $output sndr_db] \
            [file exists [file join [tcltest::temporaryDirectory] model_run model_tone.dat]]
} -result {1 1 missing 0}

test model-2.2 {without signoff's folder the model is not run} -body {
    lassign [run model.tcl -params [file join $cases params_ideal.txt]] status output
    list $status [string match {*SIGNOFF_DIR is not set*} $output]
} -result {1 1}

test model-2.3 {an unknown option fails} -body {
    lassign [model_run params_ideal.txt -cycles 29] status output
    list $status [string match {*unknown option -cycles*} $output] [figure $output sndr_db]
} -result {1 1 missing}

test model-2.4 {a figure is read from a script's output, and a missing or garbled one fails} -body {
    set results {}
    foreach text [list "sndr_db = 25.5\nx = 1" "amplitude_codes = 7.7" "sndr_db = high" "sndr_db = 25.5 dB"] {
        lassign [with_model "puts \[model::figure [list $text] sndr_db {the model's tone}\]"] status output
        lappend results $status [expr {$status ? [string match {*the model's tone printed no sndr_db*} $output] : $output}]
    }
    set results
} -result {0 25.5 1 1 1 1 1 1}

file delete -force [file join [tcltest::temporaryDirectory] model_run]
cleanupTests
