set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here model_runs.tcl]

# A SPICE number with its scale suffix (10m, 2.5m, 1e-2) as a plain number.
proc spice_number {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        deck::fail "'$text' is not a SPICE number"
    }
    set scale 1.0
    set suffix [string tolower $suffix]
    foreach {name value} $scales {
        if {[string match $name* $suffix]} {
            set scale $value
            break
        }
    }
    if {$suffix ne "" && $scale == 1.0} {
        deck::fail "'$text' has an unknown scale"
    }
    return [expr {$mantissa * $scale}]
}

# The ramp's step a conversion, from the deck's .param line.
proc ramp_step {path} {
    set steps [regexp -all -inline -line {^\s*\.param\s.*\mstep\s*=\s*(\S+)} [deck::read_file $path]]
    if {[llength $steps] != 2} {
        deck::fail "$path sets the ramp's step (.param step=) [expr {[llength $steps] / 2}] times, not once"
    }
    return [spice_number [lindex $steps 1]]
}

# OPTIONS
if {[llength $argv] != 1} {
    deck::fail "usage: ramp_agreement.tcl DECK (the transistor ramp, run through signoff's header and netlist)"
}
set source [file join $model::root [lindex $argv 0]]
set folder [model::folder]
set vdd [model::vdd]
set step [ramp_step $source]

# TRANSISTOR RAMP
# The deck is flattened so that it can include signoff's header and netlist after its title line,
# and so that the controller's d_cosim finds its build under the root.
set text [deck::flatten $source $model::root]
set lines [split $text \n]
set body [join [lrange $lines 1 end] \n]
set deck [file join $folder ramp.sp]
deck::write_file $deck [join [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" $body] \n]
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
