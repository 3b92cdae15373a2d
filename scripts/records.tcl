# READERS

proc read_text {path} {
    if {![file isfile $path]} {
        codes::fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One CSV line split on commas outside double quotes
proc csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "," && !$quoted} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unbalanced quote"
    }
    lappend fields $field
    return $fields
}

# values.csv of a sign-off run: a dict row -> where -> {value unit netlist}
proc read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        codes::fail "$path: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            codes::fail "$path: unreadable line '$line'"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            codes::fail "$path: value '$value' of $row at $where is not a number"
        }
        dict set values $row $where [list $value $unit $netlist]
    }
    if {[dict size $values] == 0} {
        codes::fail "$path holds no row"
    }
    return $values
}

# The [[spec]] tables of a limits file: a dict name -> {key value ...}
proc read_limits {path} {
    set specs [dict create]
    set current ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {
                dict set specs [dict get $current name] $current
            }
            set current [expr {$line eq "\[\[spec\]\]" ? [dict create name ""] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            codes::fail "$path:$number: unreadable line '$line'"
        }
        if {[regexp {^"(.*)"$} $value -> inner]} {
            set value $inner
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        dict set specs [dict get $current name] $current
    }
    dict for {name spec} $specs {
        if {$name eq ""} {
            codes::fail "$path: a spec has no name"
        }
    }
    return $specs
}

# Figures "name = number" of a log
proc read_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^([A-Za-z0-9_]+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                codes::fail "$path: figure $name = '$value' is not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure_of {figures name path} {
    if {![dict exists $figures $name]} {
        codes::fail "$path has no figure $name"
    }
    return [dict get $figures $name]
}

# TRANSITIONS
# Error of each transition in LSB from a ramp's post.log, and the worst bound that it printed
proc transition_errors {path {vlow 0.5} {lsb 0.05}} {
    set figures [read_figures $path]
    set errors {}
    for {set k 1} {$k <= 15} {incr k} {
        set level [figure_of $figures transition_${k}_v $path]
        lappend errors [expr {($level - ($vlow + $k * $lsb)) / $lsb}]
    }
    return [list $errors [figure_of $figures worst_error_lsb $path]]
}

# WAKE SEQUENCES
# Codes at each sample clock and the strobe clocks of every window in a wake post.log
proc wake_windows {path} {
    set windows [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^window (\d+) codes from sample clock (\d+): ([0-9 ]+)$} $line -> window first codes]} {
            dict set windows $window first $first
            dict set windows $window codes $codes
        } elseif {[regexp {^window (\d+) strobes at sample clocks: ([0-9 ]+)$} $line -> window clocks]} {
            dict set windows $window strobes $clocks
        }
    }
    if {[dict size $windows] == 0} {
        codes::fail "$path holds no wake window"
    }
    dict for {window data} $windows {
        foreach key {first codes strobes} {
            if {![dict exists $data $key]} {
                codes::fail "$path: window $window has no $key"
            }
        }
    }
    return $windows
}

# SWEEP TABLES
proc read_sweep {path} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#" || [string match m,* $line]} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 8} {
            codes::fail "$path: unreadable line '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                codes::fail "$path: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        codes::fail "$path holds no point"
    }
    return $rows
}

# TEXT
proc format_value {value} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} {
        return [format %.1f $value]
    } elseif {$magnitude >= 1} {
        return [format %.3g $value]
    }
    return [format %.3g $value]
}

proc limit_text {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]"
    }
    set text [join $parts ", "]
    if {[dict exists $spec unit]} {
        append text " [dict get $spec unit]"
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

# Where a row's figure comes from: what signoff ran, and what the bench put in front of it
proc source_of {row netlist} {
    switch -glob -- $row {
        sndr { return model }
        model_agreement { return "model and schematic" }
        logic_* { return "RTL and model" }
        flow_* { return "routed controller" }
    }
    if {$netlist eq "layout"} {
        return "extracted layout"
    }
    return $netlist
}

# A grid table in reStructuredText
proc grid_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule "+[join [lmap width $widths {string repeat - [expr {$width + 2}]}] +]+"
    set head "+[join [lmap width $widths {string repeat = [expr {$width + 2}]}] +]+"
    set lines [list $rule]
    set format_row {{row widths} {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format " %-*s " $width $cell]
        }
        return "|[join $cells |]|"
    }}
    lappend lines [apply $format_row $header $widths] $head
    foreach row $rows {
        lappend lines [apply $format_row $row $widths] $rule
    }
    return [join $lines \n]
}

proc figure_directive {name caption} {
    return ".. figure:: $name\n\n   $caption\n"
}

# ROW TABLES
# Every [[spec]] row of the configuration's limits and own rows, with its figure at each corner
proc row_table {specs values corners} {
    set rows {}
    dict for {name spec} $specs {
        set cells [list $name [limit_text $spec]]
        set sources {}
        foreach corner $corners {
            set found {}
            if {[dict exists $values $name]} {
                dict for {where entry} [dict get $values $name] {
                    set rest [string trim [string range $where [string length $corner] end] " ,"]
                    if {[lindex [split $where " ,"] 0] eq $corner} {
                        set text [format_value [lindex $entry 0]]
                        if {$rest ne ""} {
                            append text " ($rest)"
                        }
                        lappend found $text
                        lappend sources [source_of $name [lindex $entry 2]]
                    }
                }
            }
            if {[llength $found] == 0} {
                set only [expr {[dict exists $spec corners] ? [dict get $spec corners] : ""}]
                lappend cells [expr {$only ne "" && ![string match *$corner* $only] ? "" : "not measured"}]
            } else {
                lappend cells [join $found " / "]
            }
        }
        lappend cells [join [lsort -unique $sources] ", "]
        lappend rows $cells
    }
    return [grid_table [list row limit {*}$corners source] $rows]
}

# A CSV table with comment lines, as a list of dicts keyed by its header
proc read_csv_table {path} {
    set header {}
    set rows {}
    foreach line [split [string trim [read_text $path]] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {csv_fields $line} fields]} {
            codes::fail "$path: unreadable line '$line'"
        }
        if {$header eq ""} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            codes::fail "$path: line '$line' has [llength $fields] fields, not [llength $header]"
        }
        set row [dict create]
        foreach name $header value $fields {
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        codes::fail "$path holds no row"
    }
    return $rows
}
