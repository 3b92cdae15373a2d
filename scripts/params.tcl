namespace eval params {}

proc params::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# The names that model/citrine_front.sv reads, in its order, with their units.
proc params::names {} {
    set names {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend names tap$k
    }
    lappend names tap_down wake_tau_ns
    foreach mode {fast slow} {
        foreach place {bottom middle top} {
            lappend names trip_${mode}_$place
        }
    }
    foreach place {bottom middle top} {
        lappend names track_${place}_ns
    }
    lappend names aperture_ns decision_fast_ns decision_slow_ns regeneration_fast_ns regeneration_slow_ns \
            overdrive_v
    return $names
}

# Check that a dict holds every name once, each a finite number, and nothing else.
proc params::check {values what} {
    foreach name [dict keys $values] {
        if {$name ni [names]} {
            fail "$what: unknown parameter $name"
        }
    }
    foreach name [names] {
        if {![dict exists $values $name]} {
            fail "$what: no $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            fail "$what: $name is '$value', not a number"
        }
    }
}

# Write the parameter file: comment lines first, then one "name value" line a parameter.
proc params::write {path values comments} {
    check $values "parameters for $path"
    set lines {}
    foreach comment $comments {
        lappend lines "# $comment"
    }
    foreach name [names] {
        lappend lines [format "%s %.9g" $name [dict get $values $name]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Print the parameters as figures, trip points and the overdrive in mV.
proc params::report {values} {
    foreach name [names] {
        set value [dict get $values $name]
        if {[string match trip_* $name] || $name eq "overdrive_v"} {
            regsub {_v$} $name {} name
            puts [format "%s_mv = %.6g" $name [expr {$value * 1e3}]]
        } elseif {[string match tap* $name]} {
            puts [format "%s_v = %.6g" $name $value]
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

# Read a parameter file as the model does, and fail on anything that the model would refuse, on a
# name given twice and on a missing name.
proc params::read {path} {
    if {![file isfile $path]} {
        fail "no parameter file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string length $line] < 2 || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$path line $number is not 'name value': $line"
        }
        lassign $fields name value
        if {[dict exists $values $name]} {
            fail "$path gives $name twice"
        }
        dict set values $name $value
    }
    check $values $path
    return $values
}
