package require tcltest 2.5
namespace import -force tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
unset -nocomplain env(SIGNOFF_VDD) env(SIGNOFF_DIR)

# Run a script and return its exit status and its output (stdout and stderr together).
proc run {script args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts $script] {*}$args 2>@1} \
            output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return missing
    }
    return $value
}

proc near {value expected {tolerance 1e-6}} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}
