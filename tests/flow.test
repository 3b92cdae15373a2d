source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

set reports [file join $cases flow]

# Read a folder of reports: the hand-written set, with the named files put in from other cases.
proc read_reports {args} {
    set folder [makeDirectory flow_reports]
    foreach name {route_drc setup_slow hold_slow setup_fast hold_fast power_fast power_slow
            cells design} {
        file copy -force [file join $::reports $name.rpt] $folder
    }
    foreach {name source} $args {
        if {$source eq "none"} {
            file delete [file join $folder $name.rpt]
        } else {
            file copy -force [file join $::reports $source.rpt] [file join $folder $name.rpt]
        }
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root flow figures.tcl] $folder 2>@1} \
            output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    removeDirectory flow_reports
    return [list $status $output]
}

# KNOWN REPORTS

test flow-1.1 {every figure of the hand-written set} -body {
    lassign [read_reports] status output
    list $status [figure $output route_violations] [figure $output setup_slack_slow_ns] \
            [figure $output hold_slack_slow_ns] [figure $output setup_slack_fast_ns] \
            [figure $output hold_slack_fast_ns] [figure $output cells] \
            [figure $output core_area_um2]
} -result {0 0 0.1250 0.6500 1.2000 0.0800 200 6040.0}

test flow-1.2 {power from the Total rows, leakage as a current at 1.8 V} -body {
    lassign [read_reports] status output
    list $status [near [figure $output ctrl_power_fast_mw] 2.2 1e-3] \
            [near [figure $output ctrl_power_slow_mw] 0.55 1e-3] \
            [near [figure $output ctrl_leakage_ua] 0.001 1e-6]
} -result {0 1 1 1}

test flow-1.3 {each violation of the router counts once} -body {
    lassign [read_reports route_drc route_drc_two] status output
    list $status [figure $output route_violations]
} -result {0 2}

test flow-1.4 {the worst group counts when it comes first} -body {
    lassign [read_reports setup_slow slack_groups_a] status output
    list $status [figure $output setup_slack_slow_ns]
} -result {0 -0.3000}

test flow-1.5 {the worst group counts when it comes last} -body {
    lassign [read_reports hold_fast slack_groups_b] status output
    list $status [figure $output hold_slack_fast_ns]
} -result {0 -0.3000}

test flow-1.6 {the slow and fast reports are not swapped} -body {
    lassign [read_reports setup_fast slack_groups_a] status output
    list $status [figure $output setup_slack_slow_ns] [figure $output setup_slack_fast_ns]
} -result {0 0.1250 -0.3000}

# REPORTS THAT MUST FAIL

test flow-2.1 {a missing route report fails} -body {
    lassign [read_reports route_drc none] status output
    list $status [string match {*no report*route_drc.rpt*} $output] [figure $output route_violations]
} -result {1 1 missing}

test flow-2.2 {a cut route report fails} -body {
    lassign [read_reports route_drc route_drc_garbled] status output
    list $status [string match {*unexpected line*} $output]
} -result {1 1}

test flow-2.3 {a missing slack report fails} -body {
    lassign [read_reports hold_slow none] status output
    list $status [string match {*no report*hold_slow.rpt*} $output]
} -result {1 1}

test flow-2.4 {a garbled slack fails} -body {
    lassign [read_reports setup_fast slack_garbled] status output
    list $status [string match {*is not a number*} $output]
} -result {1 1}

test flow-2.5 {a report with no path fails} -body {
    lassign [read_reports hold_fast slack_none] status output
    list $status [string match {*No paths found*} $output]
} -result {1 1}

test flow-2.6 {a power report without its Total row fails} -body {
    lassign [read_reports power_slow power_nototal] status output
    list $status [string match {*expected one Total row*} $output]
} -result {1 1}

test flow-2.7 {a cell report without its Total row fails} -body {
    lassign [read_reports cells cells_nototal] status output
    list $status [string match {*cells.rpt: no Total row*} $output]
} -result {1 1}

test flow-2.8 {an empty core report fails} -body {
    lassign [read_reports design route_drc] status output
    list $status [string match {*no core size*} $output]
} -result {1 1}

test flow-2.9 {a missing folder argument fails} -body {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root flow figures.tcl] 2>@1} output]} {
        set status 1
    }
    list $status [string match {*usage*} $output]
} -result {1 1}

cleanupTests
