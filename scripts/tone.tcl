source [file join [file dirname [file normalize [info script]]] codes.tcl]

# ERROR AGAINST THE IDEAL CODE

# Largest |code - ideal code of the input| over a list of conversions; 0 for none.
proc worst_error {conversions vlow lsb bits} {
    set worst 0
    foreach conversion $conversions {
        lassign $conversion vin code
        set error [expr {abs($code - [codes::ideal_code $vin $vlow $lsb $bits])}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# SINE FIT

# Solve the 3 x 3 normal equations matrix * x = vector by Gaussian elimination. The matrix is
# symmetric and positive semi-definite, so it needs no pivoting. Returns x, or an empty list when
# a pivot is under 1e-9 of the largest element of the matrix (the matrix is singular).
proc solve3 {matrix vector} {
    set scale 0.0
    foreach row $matrix {
        foreach element $row {
            set scale [expr {max($scale, abs($element))}]
        }
    }
    set rows {}
    foreach row $matrix value $vector {
        lappend rows [list {*}$row $value]
    }
    for {set column 0} {$column < 3} {incr column} {
        if {abs([lindex $rows $column $column]) <= 1e-9 * $scale} {
            return {}
        }
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $rows $row $column] / double([lindex $rows $column $column])}]
            for {set k $column} {$k < 4} {incr k} {
                set reduced [expr {[lindex $rows $row $k] - $factor * [lindex $rows $column $k]}]
                lset rows $row $k $reduced
            }
        }
    }
    set result {0.0 0.0 0.0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row 3]
        for {set k [expr {$row + 1}]} {$k < 3} {incr k} {
            set sum [expr {$sum - [lindex $rows $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / double([lindex $rows $row $row])}]
    }
    return $result
}

# Three-parameter least-squares fit of a sine of known angular frequency omega (IEEE 1241):
# value_n ~ C + A cos(omega t_n) + B sin(omega t_n), t_n counted from the first time. The normal
# equations are solved directly. Returns a dict of amplitude, sqrt(A^2 + B^2), and sndr_db, 10 log10
# of the sine's power (A^2 + B^2) / 2 over the mean square residual. A singular fit, a fit with no
# residual and a fit with no sine fail; what names the record in messages.
proc sine_fit {times values omega what} {
    set origin [lindex $times 0]
    set columns {}
    foreach t $times {
        set phase [expr {$omega * ($t - $origin)}]
        lappend columns [list 1.0 [expr {cos($phase)}] [expr {sin($phase)}]]
    }
    set matrix {}
    set vector {}
    for {set i 0} {$i < 3} {incr i} {
        set row {}
        for {set j 0} {$j < 3} {incr j} {
            set sum 0.0
            foreach column $columns {
                set sum [expr {$sum + [lindex $column $i] * [lindex $column $j]}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach column $columns value $values {
            set sum [expr {$sum + [lindex $column $i] * $value}]
        }
        lappend vector $sum
    }
    set fit [solve3 $matrix $vector]
    if {[llength $fit] == 0} {
        codes::fail "the sine fit to $what is singular: its offset, cosine and sine are not\
                independent at this frequency"
    }
    lassign $fit offset a b

    set count [llength $values]
    set noise 0.0
    set square 0.0
    foreach column $columns value $values {
        lassign $column - cosine sine
        set residual [expr {$value - $offset - $a * $cosine - $b * $sine}]
        set noise [expr {$noise + $residual * $residual}]
        set square [expr {$square + double($value) * $value}]
    }
    set noise [expr {$noise / $count}]
    set square [expr {$square / $count}]
    set power [expr {($a * $a + $b * $b) / 2.0}]
    if {$noise <= 1e-20 * $square} {
        codes::fail "the sine fit to $what leaves no residual: its SNDR is unbounded"
    }
    if {$power <= 1e-20 * $square} {
        codes::fail "the sine fit to $what finds no sine at this frequency"
    }
    return [dict create amplitude [expr {sqrt($a * $a + $b * $b)}] \
            sndr_db [expr {10.0 * log10($power / $noise)}]]
}

# OPTIONS
# The coherent record is the last -record conversions and holds -cycles cycles of the tone.
set settings [codes::converter_options $argv tone.dat {record 64 cycles 31}]
dict with settings {}
if {$record < 4 || $record != int($record)} {
    codes::fail "-record must be a whole number of at least 4, not $record"
}
set record [expr {int($record)}]
if {$cycles <= 0} {
    codes::fail "-cycles must be positive, not $cycles"
}

# CONVERSIONS
# Those before the record are the wake conversions.
set columns [codes::read_columns $path [list time trk vin valid {*}[codes::code_columns $bits]]]
set conversions [codes::conversions $columns $vdd $latency $bits $lead]
if {[llength $conversions] < $record} {
    codes::fail "[llength $conversions] conversions, fewer than the record of $record (-record)"
}
set wake [lrange $conversions 0 [expr {[llength $conversions] - $record - 1}]]
set conversions [lrange $conversions end-[expr {$record - 1}] end]

# SNDR
# The record's codes, and the ideal codes of its inputs, fitted at the known frequency; the sample
# period is the median spacing of the record's instants.
set instants [lmap conversion $conversions {lindex $conversion 2}]
set omega [expr {2.0 * acos(-1.0) * $cycles / ($record * [codes::median_spacing $instants])}]
set codes [lmap conversion $conversions {lindex $conversion 1}]
set ideal [lmap conversion $conversions {codes::ideal_code [lindex $conversion 0] $vlow $lsb $bits}]
set fit [sine_fit $instants $codes $omega "the record's codes"]
set ideal_fit [sine_fit $instants $ideal $omega "the ideal codes of the record's inputs"]

# REPORT
codes::print_codes codes $codes
codes::print_codes wake_codes [lmap conversion $wake {lindex $conversion 1}]
codes::report conversions [llength $conversions]
codes::report worst_code_error [worst_error $conversions $vlow $lsb $bits]
codes::report wake_conversions [llength $wake]
codes::report wake_worst_code_error [worst_error $wake $vlow $lsb $bits]
codes::report sndr_db [dict get $fit sndr_db]
codes::report amplitude_codes [dict get $fit amplitude]
codes::report ideal_sndr_db [dict get $ideal_fit sndr_db]
