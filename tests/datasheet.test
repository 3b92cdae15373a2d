source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]
source [file join $root scripts codes.tcl]
source [file join $root scripts records.tcl]
set records [file join $cases datasheet]

# The readers stop a script through codes::fail; here a failure is an error that the test can catch.
proc codes::fail {message} {
    error $message
}

proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

# SIGN-OFF VALUES
test datasheet-1.1 {values keep their row, place, unit and netlist, a quoted place too} -body {
    set values [read_values [file join $records values.csv]]
    list [dict get $values fast_transitions ss_cold] [dict get $values offset_sigma "tt, sigma of 30 samples"] \
            [dict keys [dict get $values ladder_taps]]
} -result {{0.125 LSB schematic} {0.85 mV schematic} {{tt vdd=1.7} {tt vdd=1.9}}}

test datasheet-1.2 {a short line, a value that is no number, a moved column or an open quote fails} -body {
    lmap name {values_short values_garbled values_header values_quote no_such_file} {
        fails {read_values [file join $records $name.csv]}
    }
} -result {1 1 1 1 1}

# LIMITS
test datasheet-2.1 {only the spec tables are read, with their bounds and units} -body {
    set specs [read_limits [file join $records limits.toml]]
    list [dict keys $specs] [limit_text [dict get $specs fast_transitions]] \
            [limit_text [dict get $specs chain_gain]] [limit_text [dict get $specs stretch]]
} -result {{fast_transitions chain_gain stretch} {at most 0.4 LSB} {at least 100 V/V} {at most 0.3 LSB (stretch)}}

test datasheet-2.2 {a line without an equals sign or a spec without a name fails} -body {
    list [fails {read_limits [file join $records limits_garbled.toml]}] \
            [fails {read_limits [file join $records limits_unnamed.toml]}]
} -result {1 1}

# TRANSITIONS
test datasheet-3.1 {ideal transitions give no error, and the printed bound is kept} -body {
    lassign [transition_errors [file join $records ramp_ideal.log]] errors bound
    list [expr {max(abs([tcl::mathfunc::max {*}$errors]), abs([tcl::mathfunc::min {*}$errors])) < 1e-9}] \
            [llength $errors] $bound
} -result {1 15 0.1}

test datasheet-3.2 {a transition 12.5 mV high reads +0.25 LSB and one 12.5 mV low -0.25 LSB, each in its place} -body {
    lassign [transition_errors [file join $records ramp_off.log]] errors
    list [near [lindex $errors 2] 0.25] [near [lindex $errors 11] -0.25] [near [lindex $errors 0] 0]
} -result {1 1 1}

test datasheet-3.3 {a missing or garbled transition fails} -body {
    list [fails {transition_errors [file join $records ramp_missing.log]}] \
            [fails {transition_errors [file join $records ramp_garbled.log]}]
} -result {1 1}

# WAKE
test datasheet-4.1 {each window keeps its first clock, codes and strobes} -body {
    set windows [wake_windows [file join $records wake.log]]
    list [dict get $windows 2 first] [dict get $windows 2 codes] [dict get $windows 1 strobes]
} -result {4 {5 8 8 8 8} {7 8}}

test datasheet-4.2 {a window without strobes or a log without windows fails} -body {
    list [fails {wake_windows [file join $records wake_nostrobes.log]}] \
            [fails {wake_windows [file join $records wake_none.log]}]
} -result {1 1}

# SWEEP
test datasheet-5.1 {a sweep table keeps its points, and a garbled one fails} -body {
    list [llength [read_sweep [file join $records sweep.csv]]] [lindex [read_sweep [file join $records sweep.csv]] 1 3] \
            [fails {read_sweep [file join $records sweep_garbled.csv]}]
} -result {2 40 1}

# ROW TABLE
test datasheet-6.1 {a row gets its figure at each corner with the place's extra words, and its source} -body {
    set specs [read_limits [file join $records limits.toml]]
    set values [read_values [file join $records values.csv]]
    set table [row_table $specs $values {tt ss_cold ff_hot}]
    list [regexp {\| fast_transitions +\| at most 0.4 LSB +\| 0.25 +\| 0.125 +\| not measured +\| schematic +\|} $table] \
            [regexp {\| chain_gain +\| at least 100 V/V +\| 312.2 +\| +\| +\| extracted layout +\|} $table] \
            [regexp {\| stretch +\| at most 0.3 LSB \(stretch\) +\| not measured +\| not measured +\| not measured +\| +\|} $table]
} -result {1 1 1}

test datasheet-6.2 {two places at one corner are both given, in the order of the run} -body {
    set specs [dict create ladder_taps {name ladder_taps max 3 unit mV}]
    set values [read_values [file join $records values.csv]]
    regexp {1.5 \(vdd=1.7\) / 2.5 \(vdd=1.9\)} [row_table $specs $values tt]
} -result 1


# MODEL RECORDS
test datasheet-7.1 {a record table skips its comments and keys each row by the header} -body {
    set rows [read_csv_table [file join $records model_worst.csv]]
    list [llength $rows] [dict get [lindex $rows 1] corner] [dict get [lindex $rows 1] worst_error_lsb]
} -result {2 ss_cold 0.0534}

test datasheet-7.2 {a short row, a table without rows or a missing file fails} -body {
    lmap name {model_worst_short model_empty no_such_file} {
        fails {read_csv_table [file join $records $name.csv]}
    }
} -result {1 1 1}

cleanupTests
