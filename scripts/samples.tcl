source [file join [file dirname [file normalize [info script]]] codes.tcl]

# OPTIONS
# Reads one figure from every sample's ngspice log in a mismatch run folder
# (CORNER_sample_N/run.log) and prints each sample, their mean and their sigma.
set options [codes::parse_options $argv {figure "" count ""}]
set folder [dict get $options path]
set figure [dict get $options figure]
if {$folder eq "" || $figure eq ""} {
    codes::fail "usage: samples.tcl -figure NAME \[-count N\] FOLDER"
}
if {![file isdirectory $folder]} {
    codes::fail "no run folder $folder"
}

# SAMPLES
set runs {}
foreach path [glob -nocomplain -directory $folder -types d *_sample_*] {
    if {[regexp {_sample_([0-9]+)$} $path -> number]} {
        lappend runs [list $number $path]
    }
}
set runs [lsort -integer -index 0 $runs]
if {[llength $runs] == 0} {
    codes::fail "no sample folders in $folder"
}
if {[dict get $options count] ne ""} {
    set count [dict get $options count]
    if {![string is integer -strict $count] || $count < 2} {
        codes::fail "-count must be an integer of at least 2, not '$count'"
    }
    if {[llength $runs] != $count} {
        codes::fail "$folder holds [llength $runs] samples, $count expected"
    }
}

set values {}
foreach run $runs {
    lassign $run number path
    set log [file join $path run.log]
    if {![file readable $log]} {
        codes::fail "sample $number has no run.log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)\s*$} $line -> name word] && $name eq $figure} {
            if {![string is double -strict $word]} {
                codes::fail "sample $number gives $figure as '$word'"
            }
            lappend found $word
        }
    }
    if {[llength $found] != 1} {
        codes::fail "sample $number prints $figure [llength $found] times, once expected"
    }
    set value [lindex $found 0]
    puts [format "sample %d: %s %.4f" $number $figure $value]
    lappend values $value
}
if {[llength $values] < 2} {
    codes::fail "one sample gives no sigma"
}

# MEAN AND SIGMA
# Sigma divides by n - 1, as the offset row does.
set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
set squares 0.0
foreach value $values {
    set squares [expr {$squares + ($value - $mean) ** 2}]
}
set sigma [expr {sqrt($squares / ([llength $values] - 1))}]
codes::report samples [llength $values]
codes::report mean $mean
codes::report sigma $sigma
