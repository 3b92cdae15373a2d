set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here model_runs.tcl]

# OPTIONS
if {[llength $argv] != 1} {
    deck::fail "usage: ramp_agreement.tcl DECK (the transistor ramp, run through signoff's header and netlist)"
}
set source [file join $model::root [lindex $argv 0]]
set folder [model::folder]
set vdd [model::vdd]
set step [deck::ramp_step $source]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || ![file isfile $env($name)]} {
        deck::fail "$name does not name a file: run this from signoff"
    }
}

# TRANSISTOR RAMP
# The deck is flattened so that it can include signoff's header and netlist after its title line,
# and so that the controller's d_cosim finds its build under the root.
set text [deck::flatten $source $model::root]
set text [deck::link_cosim $text $folder]
set lines [split $text \n]
set body [join [lrange $lines 1 end] \n]
set deck [file join $folder ramp.sp]
deck::write_file $deck [join [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" $body] \n]
file delete -force [file join $folder ramp.dat]
set log [deck::run $deck]
set transistor [model::script ramp.tcl -vdd $vdd [file join $folder ramp.dat]]
model::echo $transistor
puts [format "ramp_cpu_s = %.4g" [deck::cpu_seconds $log $deck]]

# MODEL RAMP
set parameters [model::blocks $folder]
set binary [model::compile $folder]
set data [file join $folder model_ramp.dat]
model::simulate $binary $parameters $data +signal=ramp +fast=1 +step=$step +vdd=$vdd
set model [model::script ramp.tcl -vdd $vdd $data]
model::echo $model model_

# AGREEMENT
set transistor_worst [model::figure $transistor worst_error_lsb "the transistor ramp"]
set model_worst [model::figure $model worst_error_lsb "the model ramp"]
puts [format "model_agreement_lsb = %.6g" [expr {abs($model_worst - $transistor_worst)}]]
