set here [file dirname [file normalize [info script]]]
source [file join $here model_runs.tcl]
source [file join $here params.tcl]

# OPTIONS
# -params runs the model on a parameter file that earlier block runs wrote, in place of new ones.
set parameters ""
foreach {option value} $argv {
    switch -- $option {
        -params {set parameters $value}
        default {model::fail "unknown option $option (known: -params FILE)"}
    }
}
if {[llength $argv] % 2} {
    model::fail "option [lindex $argv end] needs a value"
}
set folder [model::folder]
set vdd [model::vdd]

# BLOCK RUNS
if {$parameters eq ""} {
    set parameters [model::blocks $folder]
} else {
    params::report [params::read $parameters]
}

# NEAR-NYQUIST TONE
# 31 cycles in 64 conversions in fast mode, as the transistor tone bench runs it
set binary [model::compile $folder]
set data [file join $folder model_tone.dat]
model::simulate $binary $parameters $data +signal=tone +fast=1 +cycles=31 +record=64 +vdd=$vdd
set output [model::script tone.tcl -vdd $vdd -cycles 31 -record 64 $data]
model::figure $output sndr_db "the model's tone"
model::echo $output
