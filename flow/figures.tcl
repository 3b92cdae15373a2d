namespace eval figures {
    variable supply 1.8  ;# volts of the typical Liberty, for the leakage current
}

proc figures::fail {message} {
    puts stderr "figures: $message"
    exit 1
}

proc figures::read_report {folder name} {
    set path [file join $folder $name]
    if {![file isfile $path]} {
        fail "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc figures::number {word where} {
    if {![string is double -strict $word] || ![regexp {^[-+0-9.eE]+$} $word]} {
        fail "$where: '$word' is not a number"
    }
    return $word
}

# ROUTE VIOLATIONS
# The detailed router writes an empty report when it leaves no violation, and a block of lines
# starting with "violation type:" for each one it leaves.
proc figures::route_violations {text} {
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {!$count} {
            fail "route_drc.rpt: '$line' comes before any violation"
        } elseif {![regexp {^srcs:} $line] && ![regexp \
                {^bbox = \( \S+, \S+ \) - \( \S+, \S+ \) on Layer \S+$} $line]} {
            fail "route_drc.rpt: unexpected line '$line'"
        }
    }
    return $count
}

# WORST SLACK
# report_checks -format slack_only prints one line for each path group; the worst of them counts.
proc figures::worst_slack {text name} {
    set worst ""
    set header 0
    foreach line [split $text \n] {
        if {[regexp {^Group\s+Slack\s*$} $line]} {
            set header 1
            continue
        }
        if {[regexp {^-+$} [string trim $line]] || [string trim $line] eq ""} continue
        if {!$header} {
            fail "$name: no 'Group Slack' header before '$line'"
        }
        if {[llength $line] != 2} {
            fail "$name: unexpected line '$line'"
        }
        set slack [number [lindex $line 1] $name]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        fail "$name: no path group has a slack"
    }
    return $worst
}

# POWER
# The Total row of report_power gives internal, switching, leakage and total power in watts.
proc figures::power {text name} {
    if {![regexp {\(Watts\)} $text]} {
        fail "$name: no power table"
    }
    set rows [regexp -all -line -inline {^Total\s+(.*)$} $text]
    if {[llength $rows] != 2} {
        fail "$name: expected one Total row"
    }
    set fields [lindex $rows 1]
    if {[llength $fields] < 4} {
        fail "$name: short Total row '$fields'"
    }
    set values {}
    foreach word [lrange $fields 0 3] {
        lappend values [number $word $name]
    }
    return $values
}

# SIZE
proc figures::core_area {text} {
    if {![regexp -line {^core (\S+) by (\S+) um$} $text -> width height]} {
        fail "design.rpt: no core size"
    }
    return [expr {[number $width design.rpt] * [number $height design.rpt]}]
}

# Cells that the design uses, without the fill and tap cells that only complete the rows.
proc figures::cell_count {text} {
    set total ""
    set skipped 0
    foreach line [split $text \n] {
        if {[regexp {^\s*Total\s+(\S+)\s+\S+\s*$} $line -> count]} {
            set total [number $count cells.rpt]
        } elseif {[regexp {^\s*(Fill|Tap) cell\s+(\S+)\s+\S+\s*$} $line -> kind count]} {
            incr skipped [number $count cells.rpt]
        }
    }
    if {$total eq ""} {
        fail "cells.rpt: no Total row"
    }
    return [expr {$total - $skipped}]
}

proc figures::main {folder} {
    variable supply
    set lines {}
    lappend lines [list route_violations [route_violations [read_report $folder route_drc.rpt]]]
    foreach corner {slow fast} {
        lappend lines [list setup_slack_${corner}_ns \
                [worst_slack [read_report $folder setup_$corner.rpt] setup_$corner.rpt]]
        lappend lines [list hold_slack_${corner}_ns \
                [worst_slack [read_report $folder hold_$corner.rpt] hold_$corner.rpt]]
    }
    lassign [power [read_report $folder power_fast.rpt] power_fast.rpt] - - leakage total
    lappend lines [list ctrl_power_fast_mw [format %.3f [expr {$total * 1e3}]]]
    lassign [power [read_report $folder power_slow.rpt] power_slow.rpt] - - - total
    lappend lines [list ctrl_power_slow_mw [format %.3f [expr {$total * 1e3}]]]
    lappend lines [list ctrl_leakage_ua [format %.4g [expr {$leakage / $supply * 1e6}]]]
    lappend lines [list cells [cell_count [read_report $folder cells.rpt]]]
    lappend lines [list core_area_um2 [format %.1f [core_area [read_report $folder design.rpt]]]]
    foreach line $lines {
        puts "[lindex $line 0] = [lindex $line 1]"
    }
}

if {[llength $argv] != 1} {
    figures::fail "usage: tclsh flow/figures.tcl REPORT_FOLDER"
}
figures::main [lindex $argv 0]
