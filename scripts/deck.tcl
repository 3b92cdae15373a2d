namespace eval deck {}

# ERRORS

proc deck::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# DECK TEXT

proc deck::read_file {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc deck::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Inline every .include of a project file, found beside the including file or else under the root,
# and put the root in place of $ROOT, which ngspice does not expand in a d_cosim argument. Includes
# that name an absolute path or an environment variable (the kit's) stay as they are, since ngspice
# expands those itself. A missing project file fails.
proc deck::flatten {path root {depth 0}} {
    if {$depth > 20} {
        fail "includes nest more than 20 deep at $path"
    }
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            if {[string index $name 0] ne "/" && [string index $name 0] ne "\$"} {
                set beside [file join [file dirname $path] $name]
                set under [file join $root $name]
                if {[file isfile $beside]} {
                    lappend lines [flatten $beside $root [expr {$depth + 1}]]
                } elseif {[file isfile $under]} {
                    lappend lines [flatten $under $root [expr {$depth + 1}]]
                } else {
                    fail "$path includes $name, which is neither beside it nor under $root"
                }
                continue
            }
        }
        lappend lines [string map [list {$ROOT} $root] $line]
    }
    return [join $lines \n]
}

# Link every d_cosim module into the run's folder and name the link in the deck, because ngspice
# lowers the case of a path in sim_args. A module that is not built fails.
proc deck::link_cosim {text folder} {
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.model\s.*ivlng.*sim_args\s*=\s*\[\s*")([^"]+)(".*)$} $line -> head path tail]} {
            if {![file isfile $path]} {
                fail "the co-simulated module $path is not built (make rtl)"
            }
            incr count
            set link [file join $folder cosim$count.vvp]
            file delete -force $link
            file link -symbolic $link [file normalize $path]
            set line "$head./cosim$count.vvp$tail"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# The .param lines of the controller's output timing, so that a block run can time its phases as
# the controller's bridges do.
proc deck::controller_timing {path} {
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            lappend lines [string trim $line]
        }
    }
    foreach name {clock_to_rise clock_to_fall rise_ramp fall_ramp} {
        if {![regexp "(^|\n)\\.param $name = " [join $lines \n]]} {
            fail "$path defines no .param $name"
        }
    }
    return [join $lines \n]
}

# NUMBERS

# A SPICE number with its scale suffix (10m, 2.5m, 1e-2) as a plain number.
proc deck::spice_number {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        fail "'$text' is not a SPICE number"
    }
    set scale 1.0
    set suffix [string tolower $suffix]
    foreach {name value} $scales {
        if {[string match $name* $suffix]} {
            set scale $value
            break
        }
    }
    if {$suffix ne "" && $scale == 1.0} {
        fail "'$text' has an unknown scale"
    }
    return [expr {$mantissa * $scale}]
}

# The ramp's step a conversion, from the deck's .param line.
proc deck::ramp_step {path} {
    set steps [regexp -all -inline -line {^\s*\.param\s.*\mstep\s*=\s*(\S+)} [read_file $path]]
    if {[llength $steps] != 2} {
        fail "$path sets the ramp's step (.param step=) [expr {[llength $steps] / 2}] times, not once"
    }
    return [spice_number [lindex $steps 1]]
}

# RUNS

# Run one deck in ngspice in its own folder and return its log. A run that exits non-zero, prints
# an error, fails a measure, aborts or meets an unknown command or parameter fails, with the lines
# that say why.
proc deck::run {path} {
    set log [file rootname $path].log
    set folder [file dirname $path]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $path] > [file tail $log] 2>@1} message options]
    cd $here
    set text [read_file $log]
    set errors [lsearch -all -inline -regexp -nocase [split $text \n] \
            {^\s*error|failed!|fatal|aborted|timestep too small|no such command|undefined parameter|unable to open}]
    if {$status != 0 || [llength $errors] > 0} {
        fail "ngspice failed on $path (log $log):\n[join [lrange $errors 0 9] \n]"
    }
    return $text
}

# FIGURES

# Results that a block deck echoes as "result name = number". A name printed twice or a value that
# is not a number fails, and so does a wanted name that is missing.
proc deck::results {text what {wanted {}}} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^result ([A-Za-z_][A-Za-z0-9_]*) = (\S*)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                fail "$what prints $name = $value, which is not a number"
            }
            if {[dict exists $figures $name]} {
                fail "$what prints $name twice"
            }
            dict set figures $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            fail "$what prints no $name"
        }
    }
    return $figures
}

# CPU seconds of a run, from ngspice's rusage time.
proc deck::cpu_seconds {text what} {
    set times [regexp -all -inline {Total analysis time \(seconds\) = (\S+)} $text]
    set seconds [lindex $times end]
    if {[llength $times] == 0 || ![string is double -strict $seconds]} {
        fail "$what prints no analysis time (rusage time)"
    }
    return $seconds
}
