namespace eval codes {}

# ERRORS AND OUTPUT

proc codes::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

proc codes::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Print a list of codes on lines without an equals sign, so they are never read as figures.
proc codes::print_codes {label values} {
    set width 32
    for {set first 0} {$first < [llength $values]} {incr first $width} {
        puts "$label: [lrange $values $first [expr {$first + $width - 1}]]"
    }
}

# OPTIONS

# Parse -name value pairs against a dict of defaults; at most one bare argument (a path) may follow.
proc codes::parse_options {arguments defaults} {
    set options $defaults
    set path ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match -* $word] && ![string is double -strict $word]} {
            set name [string range $word 1 end]
            if {![dict exists $defaults $name]} {
                fail "unknown option $word (known: [join [lmap key [dict keys $defaults] {string cat - $key}]])"
            }
            if {[llength $arguments] == 0} {
                fail "option $word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $name $value
        } elseif {$path eq ""} {
            set path $word
        } else {
            fail "more than one file given ($path, $word)"
        }
    }
    dict set options path $path
    return $options
}

proc codes::number_option {options name} {
    set value [dict get $options $name]
    if {![string is double -strict $value]} {
        fail "-$name must be a number, not '$value'"
    }
    return $value
}

# Options shared by the converter measurements; returns vdd, latency, vlow, lsb, bits, lead, top
# and path. The lead is in seconds. A measurement's own number options, given as a dict of
# defaults in extra, are checked as numbers and returned too.
proc codes::converter_options {arguments default_name {extra {}}} {
    set options [parse_options $arguments \
            [dict merge {vdd "" latency 3 vlow 0.5 lsb 0.05 bits 4 lead 0.2e-9} $extra]]
    set settings [dict create vdd [vdd_option $options]]
    foreach name [list latency vlow lsb bits lead {*}[dict keys $extra]] {
        dict set settings $name [number_option $options $name]
    }
    set lsb [dict get $settings lsb]
    set bits [dict get $settings bits]
    if {$lsb <= 0 || $bits < 1 || $bits != int($bits)} {
        fail "-lsb must be positive and -bits a whole number"
    }
    if {[dict get $settings lead] <= 0} {
        fail "-lead must be positive, not [dict get $settings lead]"
    }
    dict set settings bits [expr {int($bits)}]
    dict set settings top [expr {(1 << int($bits)) - 1}]
    dict set settings path [data_path $options $default_name]
    return $settings
}

proc codes::vdd_option {options} {
    if {[dict get $options vdd] eq ""} {
        if {![info exists ::env(SIGNOFF_VDD)] || $::env(SIGNOFF_VDD) eq ""} {
            fail "no supply given: use -vdd or set SIGNOFF_VDD"
        }
        dict set options vdd $::env(SIGNOFF_VDD)
    }
    set vdd [number_option $options vdd]
    if {$vdd <= 0} {
        fail "-vdd must be positive, not $vdd"
    }
    return $vdd
}

proc codes::data_path {options default_name} {
    set path [dict get $options path]
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            fail "no file given and SIGNOFF_DIR is not set"
        }
        set path [file join $::env(SIGNOFF_DIR) $default_name]
    }
    return $path
}

# DATA FILES

# Read a wrdata file (one header line of vector names, then numbers) and return a dict of the
# requested columns, each a list. A header name v(x) also answers to x.
proc codes::read_columns {path wanted} {
    if {![file isfile $path]} {
        fail "no data file $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    set row 0
    while {$row < [llength $lines] && [string trim [lindex $lines $row]] eq ""} {
        incr row
    }
    if {$row == [llength $lines]} {
        fail "$path is empty"
    }
    set header [regexp -all -inline {\S+} [lindex $lines $row]]
    set header [lmap name $header {
        expr {[regexp {^[vViI]\((.*)\)$} $name -> inner] ? $inner : $name}
    }]
    set width [llength $header]
    set index {}
    foreach name $wanted {
        set position [lsearch -exact $header $name]
        if {$position < 0} {
            fail "$path has no column '$name' (columns: $header)"
        }
        dict set index $name $position
    }

    set columns [dict create]
    foreach name $wanted {
        dict set columns $name {}
    }
    set line_number $row
    foreach line [lrange $lines [expr {$row + 1}] end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            fail "$path line [expr {$line_number + 1}]: [llength $fields] fields, the header has $width"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                fail "$path line [expr {$line_number + 1}]: '$field' is not a number"
            }
        }
        foreach name $wanted {
            dict lappend columns $name [lindex $fields [dict get $index $name]]
        }
    }

    set scale [lindex $wanted 0]
    set values [dict get $columns $scale]
    if {[llength $values] < 2} {
        fail "$path holds fewer than two rows of data"
    }
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value < $previous} {
            fail "$path: $scale runs backwards ($previous then $value)"
        }
        set previous $value
    }
    return $columns
}

# WAVEFORMS

# Times at which a waveform crosses a level, linearly interpolated; direction is rise or fall.
proc codes::crossings {times values level direction} {
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$crossed} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Value of a waveform at time t, linearly interpolated (binary search; times ascending).
proc codes::value_at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$t >= [lindex $times $last]} {
        return [lindex $values $last]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
}

# VALID strobes as {rise middle} pairs. A strobe still high at the end of the data has no middle
# and is left out.
proc codes::strobes {columns vdd} {
    set times [dict get $columns time]
    set valid [dict get $columns valid]
    set rises [crossings $times $valid [expr {$vdd / 2.0}] rise]
    set falls [crossings $times $valid [expr {$vdd / 2.0}] fall]
    set result {}
    foreach rise $rises {
        set fall ""
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            break
        }
        lappend result [list $rise [expr {($rise + $fall) / 2.0}]]
    }
    return $result
}

# CODE[3:0] at time t, each bit read against vdd/2.
proc codes::code_at {columns vdd bits t} {
    set times [dict get $columns time]
    set code 0
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {[value_at $times [dict get $columns code$bit] $t] > $vdd / 2.0} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

proc codes::code_columns {bits} {
    set names {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend names code$bit
    }
    return $names
}

# CONVERSIONS

proc codes::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Median spacing of an ascending list of at least two times.
proc codes::median_spacing {times} {
    set spacings {}
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        lappend spacings [expr {$later - $earlier}]
    }
    return [median $spacings]
}

proc codes::ideal_code {vin vlow lsb bits} {
    set code [expr {int(floor(($vin - $vlow) / $lsb))}]
    set top [expr {(1 << $bits) - 1}]
    return [expr {$code < 0 ? 0 : ($code > $top ? $top : $code)}]
}

# Pair every code with the input at its sampling instant. The instants are the falling crossings
# of trk at vdd/2. A strobe belongs to the instant nearest to its rise less latency sample periods,
# where the period is the median spacing of the instants. Returns a list of {vin code instant}.
#
# The sampling gates kick the input pin about 30 mV low as trk falls, from some 60 ps before the
# instant to 80 ps after it. The input is therefore read lead and twice lead before the instant,
# ahead of the kick, and extrapolated linearly to the instant. This is exact for a ramp, and for a
# 0.39 V tone at 48 MHz it is about 1.4 mV off with a 0.2 ns lead.
proc codes::conversions {columns vdd latency bits lead} {
    set times [dict get $columns time]
    set instants [crossings $times [dict get $columns trk] [expr {$vdd / 2.0}] fall]
    if {[llength $instants] < 2} {
        fail "fewer than two sampling instants (trk falls through [expr {$vdd / 2.0}] V) to judge"
    }
    set period [median_spacing $instants]
    if {$period <= 0} {
        fail "sampling instants are not spaced apart"
    }
    if {$lead >= $period / 4.0} {
        fail [format "-lead %.4g s must be under a quarter of the sample period (%.4g s)" $lead $period]
    }

    set strobes [strobes $columns $vdd]
    if {[llength $strobes] == 0} {
        fail "no complete VALID strobe to read"
    }
    set result {}
    foreach strobe $strobes {
        lassign $strobe rise middle
        set target [expr {$rise - $latency * $period}]
        set nearest ""
        set distance ""
        foreach instant $instants {
            set gap [expr {abs($instant - $target)}]
            if {$distance eq "" || $gap < $distance} {
                set nearest $instant
                set distance $gap
            }
        }
        if {$distance > $period / 2.0} {
            fail [format "the strobe at %.4g s has no sampling instant within half a period of %.4g s" \
                    $rise $target]
        }
        set near [value_at $times [dict get $columns vin] [expr {$nearest - $lead}]]
        set far [value_at $times [dict get $columns vin] [expr {$nearest - 2.0 * $lead}]]
        set vin [expr {2.0 * $near - $far}]
        lappend result [list $vin [code_at $columns $vdd $bits $middle] $nearest]
    }
    return $result
}
