source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# Run a body in a child tclsh that has sourced scripts/deck.tcl, and return its status and output,
# because a failing check ends the process.
proc with_deck {body} {
    set script "source [list [file join $::root scripts deck.tcl]]\n$body"
    set status 0
    if {[catch {exec [info nameofexecutable] << $script 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    return [list $status $output]
}

set decks [file join $cases deck]

# FLATTENING

test deck-1.1 {includes beside the file, under the root and nested are inlined in order} -body {
    lassign [with_deck "puts \[deck::flatten [list [file join $decks top.sp]] [list $cases]\]"] \
            status output
    set lines [split $output \n]
    list $status [lindex $lines 0] [lsearch -all -inline -regexp $lines {^[RC]\d}] \
            [llength [lsearch -all -regexp $lines {^\.include (inner|deeper|"?deck)}]]
} -result {0 {deck flattening case} {{R1 a b 1k} {C1 b 0 1p} {R2 b c 2k}} 0}

test deck-1.2 {the kit's include stays, and the root replaces $ROOT} -body {
    lassign [with_deck "puts \[deck::flatten [list [file join $decks top.sp]] [list $cases]\]"] \
            status output
    list $status [llength [lsearch -all -glob [split $output \n] {.include $PDK_ROOT/*}]] \
            [string match "*sim_args=\\\[\"$cases/build/rtl/module.vvp\"\\\]*" $output] \
            [string match {*$ROOT*} $output]
} -result {0 1 1 0}

test deck-1.3 {a missing include fails} -body {
    lassign [with_deck "puts \[deck::flatten [list [file join $decks broken.sp]] [list $cases]\]"] \
            status output
    list $status [string match {*includes inner/none.spice, which is neither beside it nor under*} $output]
} -result {1 1}

test deck-1.4 {a file that includes itself fails instead of recursing without end} -body {
    lassign [with_deck "puts \[deck::flatten [list [file join $decks loop.sp]] [list $cases]\]"] \
            status output
    list $status [string match {*nest more than 20 deep*} $output]
} -result {1 1}

# CO-SIMULATED MODULES

test deck-2.1 {a built module is linked into the run's folder under a lower-case name} -setup {
    set folder [file join [temporaryDirectory] cosim_run]
    file delete -force $folder
    file mkdir $folder
    set module [makeFile {} Controller.vvp]
} -body {
    lassign [with_deck [string map [list MODULE $module FOLDER $folder] {
        set text ".model rtl d_cosim simulation=\"ivlng\" sim_args=\[\"MODULE\"\] delay=1p\nR1 a b 1"
        puts [deck::link_cosim $text FOLDER]
    }]] status output
    list $status [lindex [split $output \n] 0] \
            [expr {[file link [file join $folder cosim1.vvp]] eq $module}]
} -cleanup {
    file delete -force $folder
    removeFile Controller.vvp
} -result {0 {.model rtl d_cosim simulation="ivlng" sim_args=["./cosim1.vvp"] delay=1p} 1}

test deck-2.2 {a module that is not built fails} -body {
    lassign [with_deck {
        deck::link_cosim ".model rtl d_cosim simulation=\"ivlng\" sim_args=\[\"/no/such/module.vvp\"\]" /tmp
    }] status output
    list $status [string match {*/no/such/module.vvp is not built*} $output]
} -result {1 1}

# CONTROLLER TIMING

test deck-3.1 {the controller's timing parameters are taken from its bench file} -body {
    lassign [with_deck "puts \[deck::controller_timing [list [file join $root benches controller.spice]]\]"] \
            status output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^\.param (\w+) = } $line -> name]} {
            lappend names $name
        }
    }
    list $status [expr {[llength $names] == [llength [split $output \n]]}] \
            [llength [lsearch -all -regexp $names {^(clock_to_rise|clock_to_fall|rise_ramp|fall_ramp)$}]]
} -result {0 1 4}

test deck-3.2 {a controller file without one of the four fails} -body {
    lassign [with_deck "deck::controller_timing [list [file join $decks timing_short.spice]]"] status output
    list $status [string match {*defines no .param fall_ramp*} $output]
} -result {1 1}

# RAMP STEP

test deck-4.1 {the step of the CI and the fine ramp decks} -body {
    lassign [with_deck [string map [list ROOT $root] {
        puts [deck::ramp_step ROOT/benches/ramp_fast_coarse.sp]
        puts [deck::ramp_step ROOT/benches/ramp_fast_fine.sp]
    }]] status output
    list $status {*}[lmap value [split $output \n] {format %.6g $value}]
} -result {0 0.01 0.0025}

test deck-4.2 {SPICE numbers with and without a scale} -body {
    lassign [with_deck {
        foreach text {10m 2.5M 1e-2 5 3meg 20p 1.5u 7mV} {
            puts -nonewline "[format %.6g [deck::spice_number $text]] "
        }
    }] status output
    list $status [string trim $output]
} -result {0 {0.01 0.0025 0.01 5 3e+06 2e-11 1.5e-06 0.007}}

test deck-4.3 {numbers that are not SPICE numbers fail} -body {
    set results {}
    foreach text {10x ten {} 1..2} {
        lassign [with_deck "deck::spice_number [list $text]"] status output
        lappend results $status [string match {*is not a SPICE number*} $output]/[string match {*unknown scale*} $output]
    }
    set results
} -result {1 0/1 1 1/0 1 1/0 1 1/0}

test deck-4.4 {a deck without a step, with two, or with only tstep fails} -body {
    set results {}
    foreach name {ramp_none.sp ramp_twice.sp ramp_tstep.sp} {
        lassign [with_deck "deck::ramp_step [list [file join $decks $name]]"] status output
        lappend results $status [regexp {sets the ramp's step \(.param step=\) (\d) times} $output -> count] $count
    }
    set results
} -result {1 1 0 1 1 2 1 1 0}

# FIGURES

test deck-5.1 {echoed results are read, and other lines are passed over} -body {
    lassign [with_deck {
        set text "result trip_1_mv = -0.46875\nfirst_1 = 1e-9\nresult delay_large_1_ns = 1.12e0\nresults x = 3"
        puts [deck::results $text log {trip_1_mv}]
    }] status output
    list $status $output
} -result {0 {trip_1_mv -0.46875 delay_large_1_ns 1.12e0}}

test deck-5.2 {a wanted result that is missing, doubled or not a number fails} -body {
    set results {}
    foreach text [list "result a = 1" "result a = 1\nresult b = 2\nresult b = 3" "result b = nan" \
            "result b = 1.2.3" "result b = -inf"] {
        lassign [with_deck "deck::results [list $text] test.log {a b}"] status output
        lappend results $status [regexp {test.log prints (no b|b twice|b = \S+, which is not a number)} $output]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1}

test deck-5.3 {the CPU time is the last analysis time of the log} -body {
    lassign [with_deck {
        puts [deck::cpu_seconds "Total analysis time (seconds) = 1.5\nx\nTotal analysis time (seconds) = 52.25" log]
    }] status output
    list $status $output
} -result {0 52.25}

test deck-5.4 {a log without an analysis time fails} -body {
    lassign [with_deck {deck::cpu_seconds "Total elapsed time (seconds) = 3" slice.log}] status output
    list $status [string match {*slice.log prints no analysis time*} $output]
} -result {1 1}

# RUNS

test deck-6.1 {a deck that runs gives its log with its results and time} -setup {
    set folder [file join [temporaryDirectory] deck_run]
    file mkdir $folder
    file copy -force [file join $decks resistor.sp] $folder
} -body {
    lassign [with_deck [string map [list DECK [file join $folder resistor.sp]] {
        set text [deck::run DECK]
        puts [list [deck::results $text run {level_v}] [expr {[deck::cpu_seconds $text run] >= 0}]]
    }]] status output
    list $status $output [file exists [file join $folder resistor.log]]
} -cleanup {
    file delete -force $folder
} -result {0 {{level_v 1} 1} 1}

test deck-6.2 {a deck whose measure fails is a failed run} -setup {
    set folder [file join [temporaryDirectory] deck_run]
    file mkdir $folder
    file copy -force [file join $decks measure_fails.sp] $folder
} -body {
    lassign [with_deck "deck::run [list [file join $folder measure_fails.sp]]; puts ran"] status output
    list $status [string match {*ngspice failed on*measure_fails.sp*never*} $output] \
            [string match *ran [string trim $output]]
} -cleanup {
    file delete -force $folder
} -result {1 1 0}

cleanupTests
