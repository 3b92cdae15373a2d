source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]
source [file join $root scripts codes.tcl]

# WAVEFORMS

test codes-1.1 {rising and falling crossings are told apart and interpolated} -body {
    set times {0 1 2 3 4}
    set values {0 1.8 1.8 0 0}
    list [codes::crossings $times $values 0.9 rise] [codes::crossings $times $values 0.45 fall]
} -result {0.5 2.75}

test codes-1.2 {values are interpolated between rows and held beyond them} -body {
    set times {0 1 3}
    set values {0 1 -1}
    list [codes::value_at $times $values 0.25] [codes::value_at $times $values 2.5] \
            [codes::value_at $times $values -1] [codes::value_at $times $values 9]
} -result {0.25 -0.5 0 -1}

# CONVERSIONS

test codes-2.1 {ideal codes are floored and clamped} -body {
    lmap vin {0.3 0.549 0.551 1.249 1.251 2.0} {codes::ideal_code $vin 0.5 0.05 4}
} -result {0 0 1 14 15 15}

test codes-2.2 {the median of an even count is the mean of the middle two} -body {
    list [codes::median {4 1 3}] [codes::median {10 2 4 8}]
} -result {3 6.0}

# DATA FILES

test codes-3.1 {header names written as v(name) answer to name} -setup {
    set path [makeFile " time  v(trk)  vin\n 0  0  0.5\n 1e-9  1.8  0.6\n" wrapped.dat]
} -body {
    dict get [codes::read_columns $path {time trk vin}] trk
} -cleanup {
    removeFile wrapped.dat
} -result {0 1.8}

cleanupTests
