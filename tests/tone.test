source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# The codes printed on lines that start with label:, in order.
proc printed_codes {output label} {
    set codes {}
    foreach line [split $output \n] {
        if {[regexp "^$label: (\[^=\]*)\$" $line -> values]} {
            lappend codes {*}$values
        }
    }
    return $codes
}

# SNDR of a coherent record of codes by a discrete Fourier transform, independent of the sine
# fit: the signal is bins cycles and count - cycles, the noise every bin but those and DC. Returns
# {sndr_db amplitude}, the amplitude being twice the magnitude of bin cycles over the count.
proc dft_sndr {codes {cycles 31}} {
    set count [llength $codes]
    set signal 0.0
    set noise 0.0
    set amplitude 0.0
    for {set k 0} {$k < $count} {incr k} {
        set re 0.0
        set im 0.0
        set n 0
        foreach code $codes {
            set angle [expr {2.0 * acos(-1.0) * (($k * $n) % $count) / $count}]
            set re [expr {$re + $code * cos($angle)}]
            set im [expr {$im - $code * sin($angle)}]
            incr n
        }
        set power [expr {$re * $re + $im * $im}]
        if {$k == $cycles || $k == $count - $cycles} {
            set signal [expr {$signal + $power}]
            set amplitude [expr {2.0 * sqrt($power) / $count}]
        } elseif {$k != 0} {
            set noise [expr {$noise + $power}]
        }
    }
    return [list [expr {10.0 * log10($signal / $noise)}] $amplitude]
}

# The codes of tone_sine.dat, as tests/cases/make_cases.tcl writes them.
proc known_sine_codes {} {
    set codes {}
    for {set n 0} {$n < 64} {incr n} {
        set theta [expr {2.0 * 3.14159265358979 * 31.0 * $n / 64.0 + 1.1}]
        lappend codes [expr {int(round(7.5 + 6.0 * sin($theta) + 0.8 * sin(3.0 * $theta)))}]
    }
    return $codes
}

# KNOWN CODE ERRORS
# Each run holds four wake conversions of 0.905 V (code 8) and a record of 64 conversions of a
# tone of 31 cycles, 0.39 V peak about 0.9 V.

test tone-1.1 {the larger error is found when it is negative and comes last} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_a.dat]] status output
    list $status [figure $output conversions] [figure $output worst_code_error] \
            [figure $output wake_conversions] [figure $output wake_worst_code_error]
} -result {0 64 3 4 0}

test tone-1.2 {the larger error is found when it is negative and comes first} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_b.dat]] status output
    list $status [figure $output conversions] [figure $output worst_code_error] \
            [figure $output wake_conversions] [figure $output wake_worst_code_error]
} -result {0 64 3 4 0}

test tone-1.3 {ideal codes of a near-Nyquist tone give no error} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_exact.dat]] status output
    list $status [figure $output worst_code_error] [figure $output wake_worst_code_error]
} -result {0 0 0}

test tone-1.4 {the codes are printed in order on lines without an equals sign} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_a.dat]] status output
    set codes [printed_codes $output codes]
    list [llength $codes] [lrange $codes 0 5] [lindex $codes 11] [printed_codes $output wake_codes]
} -result {64 {10 6 10 7 7 9} 10 {8 8 8 8}}

test tone-1.5 {a kick at every sampling instant gives no error} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_glitch.dat]] status output
    list $status [figure $output worst_code_error] [figure $output wake_worst_code_error]
} -result {0 0 0}

test tone-1.6 {read at the trk crossing, the kick costs a code} -body {
    lassign [run tone.tcl -vdd 1.8 -lead 1e-12 [file join $cases tone_glitch.dat]] status output
    list $status [figure $output worst_code_error] [figure $output wake_worst_code_error]
} -result {0 1 1}

test tone-1.7 {every line but the figures is free of ' = '} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_a.dat]] status output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                return "not a number: $line"
            }
            lappend figures $name
        } elseif {[string first " = " $line] >= 0} {
            return "stray ' = ' in: $line"
        }
    }
    set figures
} -result {conversions worst_code_error wake_conversions wake_worst_code_error sndr_db\
        amplitude_codes ideal_sndr_db}

# RECORD AND WAKE CONVERSIONS

test tone-2.1 {a wake error larger than any in the record is reported apart from it} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_wake.dat]] status output
    list $status [figure $output conversions] [figure $output worst_code_error] \
            [figure $output wake_conversions] [figure $output wake_worst_code_error] \
            [lindex [printed_codes $output codes] 0] [printed_codes $output wake_codes]
} -result {0 64 2 4 5 12 {8 8 8 3}}

test tone-2.2 {a record alone has no wake conversions, and their error is printed as 0} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_sine.dat]] status output
    list $status [figure $output conversions] [figure $output wake_conversions] \
            [figure $output wake_worst_code_error] [printed_codes $output wake_codes]
} -result {0 64 0 0 {}}

test tone-2.3 {a shorter -record moves the first conversions of the record to the wake} -body {
    lassign [run tone.tcl -vdd 1.8 -record 60 [file join $cases tone_a.dat]] status output
    list $status [figure $output conversions] [figure $output worst_code_error] \
            [figure $output wake_conversions] [figure $output wake_worst_code_error]
} -result {0 60 3 8 2}

# SNDR FROM THE SINE FIT

test tone-3.1 {a known sine with a third harmonic gives the SNDR and amplitude of its DFT} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_sine.dat]] status output
    set codes [known_sine_codes]
    lassign [dft_sndr $codes] sndr amplitude
    list $status [expr {[printed_codes $output codes] eq $codes}] \
            [near [figure $output sndr_db] $sndr 1e-4] \
            [near [figure $output amplitude_codes] $amplitude 1e-5] \
            [near $sndr 18.1799 1e-3] [near $amplitude 6.208 1e-3]
} -result {0 1 1 1 1 1}

test tone-3.2 {the fit agrees with the DFT of the printed codes of every tone case} -body {
    set wrong {}
    foreach name {tone_a tone_b tone_exact tone_wake tone_half tone_swapped tone_inverted} {
        lassign [run tone.tcl -vdd 1.8 [file join $cases $name.dat]] status output
        lassign [dft_sndr [printed_codes $output codes]] sndr amplitude
        if {$status != 0 || ![near [figure $output sndr_db] $sndr 1e-4]
                || ![near [figure $output amplitude_codes] $amplitude 1e-5]} {
            lappend wrong $name [figure $output sndr_db] $sndr
        }
    }
    set wrong
} -result {}

test tone-3.3 {ideal codes of the tone give the ideal SNDR of a 4-bit quantiser} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_exact.dat]] status output
    set sndr [figure $output sndr_db]
    list $status [expr {$sndr eq [figure $output ideal_sndr_db]}] [near $sndr 25.8006 0.01] \
            [expr {$sndr >= 25.0 && $sndr <= 26.5}] \
            [near [figure $output amplitude_codes] 7.74386 1e-4]
} -result {0 1 1 1 1}

test tone-3.4 {code errors lower the SNDR below the ideal SNDR of the same input} -body {
    set figures {}
    foreach name {tone_a tone_b} {
        lassign [run tone.tcl -vdd 1.8 [file join $cases $name.dat]] status output
        lappend figures $status [figure $output sndr_db] [figure $output ideal_sndr_db]
    }
    set figures
} -result {0 20.8705 25.8006 0 19.8979 25.8006}

test tone-3.5 {half the amplitude gives half the amplitude in codes and a lower SNDR} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_exact.dat]] status full
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_half.dat]] status half
    set ratio [expr {[figure $half amplitude_codes] / [figure $full amplitude_codes]}]
    set drop [expr {[figure $full sndr_db] - [figure $half sndr_db]}]
    list $status [expr {$ratio > 0.45 && $ratio < 0.55}] [expr {$drop > 5.0 && $drop < 7.0}] \
            [near [figure $half sndr_db] 19.612 0.01] \
            [near [figure $half amplitude_codes] 3.81975 1e-4] \
            [expr {[figure $half sndr_db] eq [figure $half ideal_sndr_db]}]
} -result {0 1 1 1 1 1}

test tone-3.6 {code bits wired in reverse order give a far lower SNDR than ideal} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_swapped.dat]] status output
    list $status [near [figure $output sndr_db] -4.20893 0.01] \
            [expr {[figure $output sndr_db] < [figure $output ideal_sndr_db] - 20.0}]
} -result {0 1 1}

test tone-3.7 {inverted codes give the same SNDR and amplitude as the codes themselves} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_exact.dat]] status plain
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_inverted.dat]] status inverted
    list $status [figure $inverted worst_code_error] \
            [expr {[figure $inverted sndr_db] eq [figure $plain sndr_db]}] \
            [expr {[figure $inverted amplitude_codes] eq [figure $plain amplitude_codes]}]
} -result {0 15 1 1}

test tone-3.8 {fitted at the third harmonic's bin, the ideal codes show a far lower SNDR} -body {
    lassign [run tone.tcl -vdd 1.8 -cycles 29 [file join $cases tone_exact.dat]] status output
    lassign [dft_sndr [printed_codes $output codes] 29] sndr
    list $status [near [figure $output sndr_db] $sndr 1e-4] [expr {[figure $output sndr_db] < 0}]
} -result {0 1 1}

test tone-3.9 {the ideal SNDR is of the ideal codes of the input, not of the codes read} -body {
    lassign [run tone.tcl -vdd 1.8 -lead 1e-12 [file join $cases tone_glitch.dat]] status output
    list $status [figure $output sndr_db] [expr {[figure $output ideal_sndr_db] < 25.0}]
} -result {0 25.8006 1}

# INPUTS THAT MUST FAIL

test tone-4.1 {a missing file fails} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases no_such.dat]] status output
    list $status [string match {*no data file*} $output]
} -result {1 1}

test tone-4.2 {a missing column fails} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases ramp_novalid.dat]] status output
    list $status [string match {*no column 'valid'*} $output]
} -result {1 1}

test tone-4.3 {a garbled field fails} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases ramp_garbled.dat]] status output
    list $status [string match {*is not a number*} $output]
} -result {1 1}

test tone-4.4 {a lead of zero fails} -body {
    lassign [run tone.tcl -vdd 1.8 -lead 0 [file join $cases tone_exact.dat]] status output
    list $status [string match {*-lead must be positive*} $output]
} -result {1 1}

test tone-4.5 {a lead over a quarter period fails} -body {
    lassign [run tone.tcl -vdd 1.8 -lead 2.6e-9 [file join $cases tone_exact.dat]] status output
    list $status [string match {*under a quarter of the sample period*} $output] \
            [figure $output worst_code_error]
} -result {1 1 missing}

test tone-4.6 {fewer conversions than the record fail} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_short.dat]] status output
    list $status [string match {*63 conversions, fewer than the record of 64*} $output] \
            [figure $output sndr_db] [figure $output worst_code_error]
} -result {1 1 missing missing}

test tone-4.7 {a record longer than the run fails} -body {
    lassign [run tone.tcl -vdd 1.8 -record 69 [file join $cases tone_exact.dat]] status output
    list $status [string match {*68 conversions, fewer than the record of 69*} $output]
} -result {1 1}

test tone-4.8 {codes that the fit matches with no residual fail, not give an infinite SNDR} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_flat.dat]] status output
    list $status [string match {*leaves no residual*} $output] [figure $output sndr_db]
} -result {1 1 missing}

test tone-4.9 {codes with nothing at the tone's frequency fail} -body {
    lassign [run tone.tcl -vdd 1.8 [file join $cases tone_alternate.dat]] status output
    list $status [string match {*finds no sine at this frequency*} $output] [figure $output sndr_db]
} -result {1 1 missing}

test tone-4.10 {a frequency at which the fit is singular fails} -body {
    lassign [run tone.tcl -vdd 1.8 -cycles 32 [file join $cases tone_exact.dat]] status output
    list $status [string match {*is singular*} $output] [figure $output sndr_db]
} -result {1 1 missing}

test tone-4.11 {a record that is not a whole number, or too short to fit, fails} -body {
    set results {}
    foreach record {2.5 3 many} {
        lassign [run tone.tcl -vdd 1.8 -record $record [file join $cases tone_exact.dat]] \
                status output
        lappend results $status [string match {*-record must be*} $output]
    }
    set results
} -result {1 1 1 1 1 1}

test tone-4.12 {a number of cycles that is not positive fails} -body {
    lassign [run tone.tcl -vdd 1.8 -cycles 0 [file join $cases tone_exact.dat]] status output
    list $status [string match {*-cycles must be positive*} $output]
} -result {1 1}

cleanupTests
