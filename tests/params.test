source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# Run a body in a child tclsh that has sourced scripts/params.tcl, and return its status and
# output, because a failing check ends the process.
proc with_params {body} {
    set script "source [list [file join $::root scripts params.tcl]]\n$body"
    set status 0
    if {[catch {exec [info nameofexecutable] << $script 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    return [list $status $output]
}

# NAMES

test params-1.1 {the names are those that the model reads, each once} -body {
    lassign [with_params {puts [params::names]}] status names
    list $status [llength $names] [llength [lsort -unique $names]] [lrange $names 0 1] \
            [lrange $names 15 16] [lindex $names end]
} -result {0 32 32 {tap1 tap2} {tap_down wake_tau_ns} overdrive_v}

test params-1.2 {every name is one that model/citrine_front.sv sets} -body {
    lassign [with_params {puts [params::names]}] status names
    set channel [open [file join $root model citrine_front.sv]]
    set text [read $channel]
    close $channel
    set unknown {}
    foreach name $names {
        if {![string match tap* $name] || $name eq "tap_down"} {
            if {[string first "name == \"$name\"" $text] < 0} {
                lappend unknown $name
            }
        }
    }
    set unknown
} -result {}

# READING

test params-2.1 {a complete file is read with its values} -body {
    lassign [with_params [string map [list FILE [file join $cases params_crowded.txt]] {
        set values [params::read FILE]
        puts [list [dict size $values] [dict get $values tap8] [dict get $values tap9] \
                [dict get $values overdrive_v]]
    }]] status output
    list $status $output
} -result {0 {32 0.756 1.076 0.02}}

test params-2.2 {a written file reads back the same} -setup {
    set path [makeFile {} params_round.txt]
} -body {
    lassign [with_params [string map [list FILE [file join $cases params_crowded.txt] OUT $path] {
        set values [params::read FILE]
        dict set values trip_fast_top -0.00328125
        params::write OUT $values {{first comment} {second comment}}
        set again [params::read OUT]
        set same 1
        foreach name [params::names] {
            if {abs([dict get $again $name] - [dict get $values $name]) > 1e-12} {
                set same 0
            }
        }
        set channel [open OUT]
        set lines [split [read $channel] \n]
        close $channel
        puts [list $same [lrange $lines 0 2]]
    }]] status output
    list $status $output
} -cleanup {
    removeFile params_round.txt
} -result {0 {1 {{# first comment} {# second comment} {tap1 0.532}}}}

# FILES THAT MUST FAIL

foreach {number name message} {
    3.1 params_missing.txt {*no wake_tau_ns*}
    3.2 params_twice.txt {*gives tap_down twice*}
    3.3 params_garbled.txt {*is not 'name value'*}
    3.4 params_unknown.txt {*unknown parameter hysteresis_v*}
    3.5 params_nan.txt {*track_top_ns is 'nan', not a number*}
    3.6 no_such_params.txt {*no parameter file*}
} {
    test params-$number "reading $name fails" -body [string map [list FILE [file join $cases $name] \
            MESSAGE $message] {
        lassign [with_params {params::read FILE; puts read}] status output
        list $status [string match {MESSAGE} $output] [string match *read* [lindex [split $output \n] end]]
    }] -result {1 1 0}
}

test params-3.7 {writing a set with a name missing fails and writes nothing} -setup {
    set path [file join [temporaryDirectory] params_short.txt]
    file delete -force $path
} -body {
    lassign [with_params [string map [list FILE [file join $cases params_ideal.txt] OUT $path] {
        set values [params::read FILE]
        dict unset values aperture_ns
        params::write OUT $values {}
    }]] status output
    list $status [string match {*no aperture_ns*} $output] [file exists $path]
} -result {1 1 0}

# REPORT

test params-4.1 {trip points and the overdrive are printed in mV, taps in V} -body {
    lassign [with_params [string map [list FILE [file join $cases params_crowded.txt]] {
        set values [params::read FILE]
        dict set values trip_slow_middle 0.0015625
        params::report $values
    }]] status output
    list $status [figure $output tap9_v] [figure $output trip_slow_middle_mv] \
            [figure $output overdrive_mv] [figure $output wake_tau_ns] [figure $output overdrive_v]
} -result {0 1.076 1.5625 20 0 missing}

cleanupTests
