source [file join [file dirname [file normalize [info script]]] codes.tcl]

# OPTIONS
set options [codes::parse_options $argv {vdd "" latency 3 vlow 0.5 lsb 0.05 bits 4}]
set vdd [codes::vdd_option $options]
set latency [codes::number_option $options latency]
set vlow [codes::number_option $options vlow]
set lsb [codes::number_option $options lsb]
set bits [codes::number_option $options bits]
if {$lsb <= 0 || $bits < 1 || $bits != int($bits)} {
    codes::fail "-lsb must be positive and -bits a whole number"
}
set bits [expr {int($bits)}]
set path [codes::data_path $options tone.dat]

# CONVERSIONS
set columns [codes::read_columns $path [list time trk vin valid {*}[codes::code_columns $bits]]]
set conversions [codes::conversions $columns $vdd $latency $bits]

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
