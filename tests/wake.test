source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# KNOWN WAKE COUNTS

test wake-1.1 {the slower window is the worst when it comes first} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_a.dat]] status output
    list $status [figure $output wake_samples] [figure $output wake_samples_1] \
            [figure $output wake_samples_2] [figure $output steady_code_1] [figure $output steady_code_2]
} -result {0 7 7 4 9 4}

test wake-1.2 {the slower window is the worst when it comes last} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_b.dat]] status output
    list $status [figure $output wake_samples] [figure $output wake_samples_1] \
            [figure $output wake_samples_2] [figure $output steady_code_1] [figure $output steady_code_2]
} -result {0 7 4 7 4 9}

test wake-1.3 {the supply and the file default to SIGNOFF_VDD and SIGNOFF_DIR} -setup {
    set folder [makeDirectory wake_default]
    file copy -force [file join $cases wake_b.dat] [file join $folder wake.dat]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.8
} -body {
    lassign [run wake.tcl] status output
    list $status [figure $output wake_samples]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    removeDirectory wake_default
} -result {0 7}

# INPUTS THAT MUST FAIL

test wake-2.1 {a window with three strobes fails} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_few.dat]] status output
    list $status [string match {*3 strobes*} $output] [figure $output wake_samples]
} -result {1 1 missing}

test wake-2.2 {no release fails} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_nopd.dat]] status output
    list $status [string match {*never falls*} $output]
} -result {1 1}

test wake-2.3 {a missing file fails} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases no_such.dat]] status output
    list $status [string match {*no data file*} $output]
} -result {1 1}

test wake-2.4 {a missing column fails} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_noclk.dat]] status output
    list $status [string match {*no column 'clk'*} $output]
} -result {1 1}

test wake-2.5 {a garbled field fails} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_garbled.dat]] status output
    list $status [string match {*is not a number*} $output]
} -result {1 1}

test wake-2.6 {a window that ends before sample clock 4 fails and no figure is printed} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_short.dat]] status output
    list $status [string match {*no code to read from sample clock 4 on*} $output] \
            [figure $output wake_samples_1] [figure $output wake_samples]
} -result {1 1 missing missing}

test wake-2.7 {a latency that is not a number fails} -body {
    lassign [run wake.tcl -vdd 1.8 -latency x [file join $cases wake_a.dat]] status output
    list $status [string match {*-latency must be a whole number*} $output] [figure $output wake_samples]
} -result {1 1 missing}

test wake-2.8 {a negative or fractional latency fails} -body {
    set result {}
    foreach latency {-1 2.5} {
        lassign [run wake.tcl -vdd 1.8 -latency $latency [file join $cases wake_a.dat]] status output
        lappend result $status [string match {*-latency must be a whole number*} $output] \
                [figure $output wake_samples]
    }
    set result
} -result {1 1 missing 1 1 missing}

# EXPECTED CODES

test wake-3.1 {expected codes that the windows reach leave the counts as they are} -body {
    lassign [run wake.tcl -vdd 1.8 -expect 9,4 [file join $cases wake_a.dat]] status output
    list $status [figure $output wake_samples] [figure $output wake_samples_1] [figure $output wake_samples_2]
} -result {0 7 7 4}

test wake-3.2 {a window that ends on another code counts one sample clock past its last reading} -body {
    lassign [run wake.tcl -vdd 1.8 -expect 9,5 [file join $cases wake_a.dat]] status output
    list $status [figure $output wake_samples] [figure $output wake_samples_1] \
            [figure $output wake_samples_2] [figure $output steady_code_2]
} -result {0 9 7 9 5}

test wake-3.3 {the unsettled window is the worst when it comes first} -body {
    lassign [run wake.tcl -vdd 1.8 -expect 8,9 [file join $cases wake_b.dat]] status output
    list $status [figure $output wake_samples] [figure $output wake_samples_1] [figure $output wake_samples_2]
} -result {0 9 9 7}

# Window 2 strobes sample clock 11 at CLK edge 41, but the data end before edge 44, so its last
# reading is at sample clock 10.
test wake-3.4 {the unsettled window is the worst when it comes last} -body {
    lassign [run wake.tcl -vdd 1.8 -expect 4,8 [file join $cases wake_b.dat]] status output
    list $status [figure $output wake_samples] [figure $output wake_samples_1] [figure $output wake_samples_2]
} -result {0 11 4 11}

test wake-3.5 {a garbled expected code fails} -body {
    lassign [run wake.tcl -vdd 1.8 -expect 9,x [file join $cases wake_a.dat]] status output
    list $status [string match {*-expect takes*} $output] [figure $output wake_samples]
} -result {1 1 missing}

test wake-3.6 {one expected code for two windows fails} -body {
    lassign [run wake.tcl -vdd 1.8 -expect 9 [file join $cases wake_a.dat]] status output
    list $status [string match {*1 codes for 2 windows*} $output] [figure $output wake_samples]
} -result {1 1 missing}

test wake-3.7 {strobes are judged against the expected code} -body {
    lassign [run wake.tcl -vdd 1.8 -expect 9,5 [file join $cases wake_a.dat]] status output
    list $status [figure $output unsettled_strobes_1] [figure $output unsettled_strobes_2] \
            [figure $output unsettled_strobes]
} -result {0 2 5 7}

# CODES BETWEEN STROBES

test wake-4.1 {codes that settle before the first strobe count from their own sample clock} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_early.dat]] status output
    list $status [figure $output wake_samples] [figure $output wake_samples_1] \
            [figure $output wake_samples_2] [figure $output first_strobe_1] [figure $output first_strobe_2] \
            [figure $output unsettled_strobes_1] [figure $output unsettled_strobes_2] \
            [figure $output unsettled_strobes]
} -result {0 6 6 5 7 6 0 0 0}

test wake-4.2 {unsettled strobes per window and in sum, the larger count first} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_unsettled_a.dat]] status output
    list $status [figure $output unsettled_strobes_1] [figure $output unsettled_strobes_2] \
            [figure $output unsettled_strobes] [figure $output wake_samples_1] \
            [figure $output wake_samples_2] [figure $output wake_samples]
} -result {0 4 1 5 8 6 8}

test wake-4.3 {unsettled strobes per window and in sum, the larger count last} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_unsettled_b.dat]] status output
    list $status [figure $output unsettled_strobes_1] [figure $output unsettled_strobes_2] \
            [figure $output unsettled_strobes] [figure $output wake_samples_1] \
            [figure $output wake_samples_2] [figure $output wake_samples]
} -result {0 1 4 5 6 8 8}

test wake-4.4 {changes at CLK edge 4j-3 and at edge 4j belong to the same sample clock} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_unsettled_a.dat]] status_late output_late
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_unsettled_shift.dat]] status output
    list $status_late $status [expr {$output eq $output_late}] [figure $output wake_samples_1] \
            [figure $output wake_samples_2] [figure $output first_strobe_1] \
            [figure $output first_strobe_2] [figure $output unsettled_strobes]
} -result {0 0 1 8 6 4 5 5}

test wake-4.5 {the first strobe of a window gives its sample clock} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_a.dat]] status_a output_a
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_early.dat]] status_early output_early
    list $status_a [figure $output_a first_strobe_1] [figure $output_a first_strobe_2] \
            $status_early [figure $output_early first_strobe_1] [figure $output_early first_strobe_2]
} -result {0 4 3 0 7 6}

test wake-4.6 {where CLK stops the last code is read half a period after its rise} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_stop.dat]] status output
    list $status [figure $output wake_samples_1] [figure $output steady_code_1] \
            [figure $output unsettled_strobes_1]
} -result {0 4 9 3}

# PIPELINE LATENCY

test wake-5.1 {a shorter latency reads from an earlier sample clock} -body {
    lassign [run wake.tcl -vdd 1.8 -latency 2 [file join $cases wake_short.dat]] status output
    list $status [figure $output wake_samples] [figure $output wake_samples_1] \
            [figure $output wake_samples_2] [figure $output steady_code_2] [figure $output first_strobe_2]
} -result {0 7 7 3 7 1}


# CODE SEQUENCES
proc sequence {output window what} {
    foreach line [split $output \n] {
        if {[regexp "^window $window ${what}(.*)\$" $line -> rest]} {
            return [string trim $rest]
        }
    }
    return missing
}

test wake-6.1 {each window prints its codes from the latency on, settling where its count says} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_unsettled_a.dat]] status output
    set result $status
    foreach window {1 2} {
        regexp {^from sample clock (\d+): (.*)$} [sequence $output $window codes] -> first codes
        set steady [figure $output steady_code_$window]
        set settled [expr {$first + [llength $codes]}]
        for {set index [llength $codes]} {$index > 0 && [lindex $codes $index-1] == $steady} {incr index -1} {
            set settled [expr {$first + $index - 1}]
        }
        lappend result $first [expr {$settled == [figure $output wake_samples_$window]}]
    }
    set result
} -result {0 4 1 4 1}

test wake-6.2 {each window prints the sample clocks of its strobes, the first as its figure} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_early.dat]] status output
    list $status [lindex [sequence $output 1 "strobes at sample clocks:"] 0] [figure $output first_strobe_1] \
            [lindex [sequence $output 2 "strobes at sample clocks:"] 0] [figure $output first_strobe_2]
} -result {0 7 7 6 6}

test wake-6.3 {a window that cannot be judged prints no sequence} -body {
    lassign [run wake.tcl -vdd 1.8 [file join $cases wake_few.dat]] status output
    list $status [sequence $output 1 codes]
} -result {1 missing}

cleanupTests
