source [file join [file dirname [file normalize [info script]]] codes.tcl]

# OPTIONS
set options [codes::parse_options $argv {}]
set folder [dict get $options path]
if {$folder eq ""} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        codes::fail "no folder given and SIGNOFF_DIR is not set"
    }
    set folder $env(SIGNOFF_DIR)
}
if {![file isdirectory $folder]} {
    codes::fail "no folder $folder"
}
set files [lsort [glob -nocomplain -directory $folder az_*.dat]]
if {[llength $files] == 0} {
    codes::fail "no az_*.dat file in $folder"
}

# PHASE MARGIN PER LOOP
# The crossing is placed by interpolating the gain in log frequency, and the phase is taken at the
# same point. The phase is unwrapped first, because a wrapped phase turns a negative margin positive.
set smallest ""
foreach path $files {
    set name [string range [file rootname [file tail $path]] 3 end]
    set columns [codes::read_columns $path {frequency gain_db phase_deg}]
    set frequencies [dict get $columns frequency]
    set gains [dict get $columns gain_db]
    set phases {}
    set offset 0.0
    set previous ""
    foreach phase [dict get $columns phase_deg] {
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180.0} {
                set offset [expr {$offset - 360.0}]
            }
            while {$phase + $offset - $previous < -180.0} {
                set offset [expr {$offset + 360.0}]
            }
        }
        set previous [expr {$phase + $offset}]
        lappend phases $previous
    }
    foreach frequency $frequencies {
        if {$frequency <= 0} {
            codes::fail "$path: frequency $frequency is not positive"
        }
    }
    if {[lindex $gains 0] < 0} {
        codes::fail "$path: the gain is already [lindex $gains 0] dB at the lowest frequency"
    }

    set margin ""
    for {set index 0} {$index < [llength $gains] - 1} {incr index} {
        set g0 [lindex $gains $index]
        set g1 [lindex $gains [expr {$index + 1}]]
        if {$g0 >= 0 && $g1 < 0} {
            set fraction [expr {$g0 / ($g0 - $g1)}]
            set p0 [lindex $phases $index]
            set p1 [lindex $phases [expr {$index + 1}]]
            set margin [expr {180.0 + $p0 + $fraction * ($p1 - $p0)}]
            break
        }
    }
    if {$margin eq ""} {
        codes::fail "$path: the gain never falls through 0 dB"
    }
    codes::report pm_$name $margin
    if {$smallest eq "" || $margin < $smallest} {
        set smallest $margin
    }
}

codes::report phase_margin_deg $smallest
