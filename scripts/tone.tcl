source [file join [file dirname [file normalize [info script]]] codes.tcl]

# OPTIONS
set settings [codes::converter_options $argv tone.dat]
dict with settings {}

# CONVERSIONS
set columns [codes::read_columns $path [list time trk vin valid {*}[codes::code_columns $bits]]]
set conversions [codes::conversions $columns $vdd $latency $bits $lead]

# ERROR AGAINST THE IDEAL CODE
set worst 0
foreach conversion $conversions {
    lassign $conversion vin code
    set error [expr {abs($code - [codes::ideal_code $vin $vlow $lsb $bits])}]
    if {$error > $worst} {
        set worst $error
    }
}

codes::print_codes codes [lmap conversion $conversions {lindex $conversion 1}]
codes::report conversions [llength $conversions]
codes::report worst_code_error $worst
