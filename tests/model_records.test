source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

set records [file join [tcltest::temporaryDirectory] records]

# Run model_records.tcl into a scratch folder and return its status, its output and the rows of
# one CSV file that it wrote (without comments and header).
proc records {csv args} {
    file delete -force $::records
    lassign [run model_records.tcl -out $::records -work [file join $::records work] {*}$args] \
            status output
    set rows {}
    set path [file join $::records $csv]
    if {[file isfile $path]} {
        set channel [open $path]
        set lines [lsearch -all -inline -not -glob [split [string trim [read $channel]] \n] {#*}]
        close $channel
        set rows [lmap line [lrange $lines 1 end] {split $line ,}]
    }
    return [list $status $output $rows]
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

set quick {-step 0.005 -tones {31 64 3 64}}

# LINEARITY

test records-1.1 {an ideal model's transitions lie within half a ramp step of their points} -body {
    lassign [records linearity.csv {*}$quick ideal [file join $cases params_ideal.txt]] status output rows
    set far {}
    foreach row $rows {
        lassign $row corner mode k level error
        if {abs($level - (0.5 + 0.05 * $k)) > 0.0025 + 1e-6 || abs($error) > 0.05 + 1e-6} {
            lappend far $row
        }
    }
    list $status [llength $rows] [lsort -unique [lmap row $rows {lindex $row 1}]] $far
} -result {0 30 {fast slow} {}}

test records-1.2 {crowded taps move transitions 8 and 9 by their known amounts, in both directions} -body {
    lassign [records linearity.csv {*}$quick crowded [file join $cases params_crowded.txt]] status output rows
    set moved {}
    foreach row $rows {
        lassign $row corner mode k level error
        if {$mode eq "fast" && $k in {1 8 9 15}} {
            set tap [expr {$k <= 8 ? 0.5 + 0.032 * $k : 0.5 + 0.032 * ($k + 9)}]
            lappend moved $k [expr {abs($level - $tap) <= 0.005}] [expr {$error < 0 ? "-" : "+"}]
        }
    }
    list $status $moved
} -result {0 {1 1 - 8 1 - 9 1 + 15 1 +}}

test records-1.3 {the worst error of each mode is printed and recorded with its bound} -body {
    lassign [records linearity_worst.csv {*}$quick crowded [file join $cases params_crowded.txt]] \
            status output rows
    lassign [lindex $rows 0] corner mode worst gap missing gross
    list $status [llength $rows] $corner $mode [expr {$worst >= 2.88 && $worst <= 2.98}] $gap $missing \
            [expr {[figure $output crowded_fast_worst_error_lsb] eq $worst}]
} -result {0 2 crowded fast 1 0.1000 0 1}

# SNDR AGAINST FREQUENCY

test records-2.1 {an ideal model's tones have the ideal SNDR at each frequency and mode} -body {
    lassign [records sndr.csv {*}$quick ideal [file join $cases params_ideal.txt]] status output rows
    set results {}
    foreach row $rows {
        lassign $row corner mode cycles record frequency sndr ideal
        lappend results $mode $cycles $frequency [expr {abs($sndr - $ideal) < 0.01 && $sndr > 20}]
    }
    list $status $results
} -result {0 {fast 31 48.4375 1 fast 3 4.6875 1 slow 31 12.1094 1 slow 3 1.1719 1}}

test records-2.2 {crowded taps lower the SNDR far under the ideal} -body {
    lassign [records sndr.csv {*}$quick crowded [file join $cases params_crowded.txt]] status output rows
    set low 1
    foreach row $rows {
        lassign $row corner mode cycles record frequency sndr ideal
        if {$sndr > $ideal - 5} {
            set low 0
        }
    }
    list $status [llength $rows] $low \
            [expr {[figure $output crowded_fast_sndr_31_of_64_db] eq [lindex $rows 0 5]}]
} -result {0 4 1 1}

test records-2.3 {the spectrum plot is drawn from the fast near-Nyquist tone} -body {
    set png [file join [tcltest::temporaryDirectory] spectrum_test.png]
    file delete -force $png
    lassign [records sndr.csv {*}$quick -plot $png ideal [file join $cases params_ideal.txt]] status output rows
    set channel [open $png rb]
    set magic [read $channel 4]
    close $channel
    file delete -force $png
    list $status [string range $magic 1 3]
} -result {0 PNG}

test records-2.4 {asked for a plot without the 31 of 64 tone, the script fails} -body {
    lassign [records sndr.csv -step 0.005 -tones {3 64} -plot [file join $records none.png] \
            ideal [file join $cases params_ideal.txt]] status output rows
    list $status [string match {*nothing to plot*} $output]
} -result {1 1}

# PARAMETERS

test records-2.5 {the parameters of each corner are recorded beside the runs} -body {
    lassign [records parameters.csv {*}$quick ideal [file join $cases params_ideal.txt] \
            crowded [file join $cases params_crowded.txt]] status output rows
    set channel [open [file join $records parameters.csv]]
    set header [lindex [lsearch -all -inline -not -glob [split [read $channel] \n] {#*}] 0]
    close $channel
    list $status $header [llength $rows] [lsearch -inline -index 0 $rows tap9] \
            [lsearch -inline -index 0 $rows overdrive_v]
} -result {0 name,ideal,crowded 32 {tap9 0.95 1.076} {overdrive_v 0.02 0.02}}

test records-2.6 {a corner given twice fails} -body {
    lassign [records parameters.csv {*}$quick tt [file join $cases params_ideal.txt] \
            tt [file join $cases params_crowded.txt]] status output rows
    list $status [string match {*a corner is given twice*} $output] $rows
} -result {1 1 {}}

# SPECTRUM

test records-3.1 {a sine of known amplitude sits at its bin, and half the amplitude 6 dB lower} -body {
    lassign [with_model {
        foreach amplitude {4.0 2.0} {
            set codes {}
            for {set n 0} {$n < 64} {incr n} {
                lappend codes [expr {7.5 + $amplitude * cos(2.0 * acos(-1.0) * 5 * $n / 64.0 + 0.3)}]
            }
            set levels [model::spectrum $codes 4]
            set peak [dict get $levels 5]
            set others [lmap {bin level} $levels {expr {$bin == 5 ? [continue] : $level}}]
            puts [list [format %.3f $peak] [expr {[tcl::mathfunc::max {*}$others] < -150}] [llength $levels]]
        }
    }] status output
    list $status {*}[split $output \n]
} -result {0 {-6.021 1 64} {-12.041 1 64}}

test records-3.2 {a record too short for a spectrum fails} -body {
    lassign [with_model {model::spectrum {1 2 3} 4}] status output
    list $status [string match {*at least 4 codes*} $output]
} -result {1 1}

# INPUTS THAT MUST FAIL

test records-4.1 {a missing or incomplete parameter file fails and records nothing} -body {
    set results {}
    foreach name {no_such_params.txt params_missing.txt} {
        lassign [records linearity.csv {*}$quick tt [file join $cases $name]] status output rows
        lappend results $status [llength $rows]
    }
    set results
} -result {1 0 1 0}

test records-4.2 {tones at or above Nyquist, steps out of range and odd arguments fail} -body {
    set results {}
    foreach arguments [list {-tones {32 64}} {-tones {31}} {-step 0} {-step 0.1} {-colour red} {}] {
        lassign [records sndr.csv {*}$arguments {*}[expr {$arguments eq "" ? {tt} : [list tt [file join $cases params_ideal.txt]]}]] \
                status output rows
        lappend results $status
    }
    set results
} -result {1 1 1 1 1 1}

file delete -force $records
cleanupTests
