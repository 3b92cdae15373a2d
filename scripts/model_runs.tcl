namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}

proc model::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# Run a Tcl script of this folder and return its output; a script that fails fails the caller,
# with its own message.
proc model::script {name args} {
    if {[catch {exec [info nameofexecutable] [file join $::model::here $name] {*}$args 2>@1} output]} {
        fail "$name failed:\n$output"
    }
    return $output
}

# Print a script's output, with every figure and code line renamed by a prefix.
proc model::echo {output {prefix ""}} {
    foreach line [split $output \n] {
        if {$prefix ne "" && [regexp {^(\w+)( = |: )(.*)$} $line -> name separator rest]} {
            set line "$prefix$name$separator$rest"
        }
        puts $line
    }
}

# One figure of a script's output; a missing or garbled one fails.
proc model::figure {output name what} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        fail "$what printed no $name"
    }
    return $value
}

# BLOCK RUNS
proc model::blocks {folder} {
    set parameters [file join $folder citrine_params.txt]
    echo [script blocks.tcl -out $parameters]
    return $parameters
}

# MODEL RUNS
# The testbench is compiled in the run's folder, so that a run never reads another's build.
proc model::compile {folder} {
    set binary [file join $folder citrine_adc_tb.vvp]
    set sources [lmap name {model/citrine_adc_tb.sv model/citrine_adc.sv model/citrine_front.sv
        rtl/citrine_ctrl.sv} {file join $::model::root $name}]
    if {[catch {exec iverilog -g2012 -o $binary -s citrine_adc_tb {*}$sources 2>@1} output]} {
        fail "iverilog failed on the model:\n$output"
    }
    return $binary
}

# Run the testbench; its data file must be there afterwards and the run must have ended at
# $finish, not at a $fatal.
proc model::simulate {binary parameters data args} {
    file delete -force $data
    set status [catch {exec vvp -n $binary +citrine_params=$parameters +out=$data {*}$args 2>@1} output]
    if {$status != 0 || ![regexp {\$finish called} $output] || [regexp -nocase {fatal} $output]
            || ![file isfile $data]} {
        fail "the model run [file tail $data] failed:\n$output"
    }
}

proc model::vdd {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        fail "SIGNOFF_VDD is not set to a number"
    }
    return $::env(SIGNOFF_VDD)
}

proc model::folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set: run this from signoff"
    }
    return $::env(SIGNOFF_DIR)
}

# SPECTRUM
# Amplitude of each bin from 1 to count/2 of a record of codes, by a plain DFT, in dB of a
# full-scale sine (amplitude half the code span). Returns a flat list of bin and level.
proc model::spectrum {codes bits} {
    set count [llength $codes]
    if {$count < 4} {
        fail "a spectrum needs at least 4 codes, not $count"
    }
    set full_scale [expr {(1 << $bits) / 2.0}]
    set levels {}
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        set re 0.0
        set im 0.0
        set n 0
        foreach code $codes {
            set angle [expr {2.0 * acos(-1.0) * (($bin * $n) % $count) / $count}]
            set re [expr {$re + $code * cos($angle)}]
            set im [expr {$im - $code * sin($angle)}]
            incr n
        }
        set amplitude [expr {($bin == $count / 2 && $count % 2 == 0 ? 1.0 : 2.0) * hypot($re, $im) / $count}]
        set level [expr {$amplitude > 0 ? 20.0 * log10($amplitude / $full_scale) : -200.0}]
        lappend levels $bin [expr {max($level, -200.0)}]
    }
    return $levels
}

# The codes that a measurement printed on lines that start with label:, in order.
proc model::printed_codes {output label} {
    set codes {}
    foreach line [split $output \n] {
        if {[regexp "^$label: (\[0-9 \]*)\$" $line -> values]} {
            lappend codes {*}$values
        }
    }
    return $codes
}

# CSV
# Comment lines first, each starting with #, then the header and the rows.
proc model::write_csv {path comments header rows} {
    set lines [lmap comment $comments {string cat "# " $comment}]
    lappend lines [join $header ,]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            fail "a row of $path has [llength $row] fields for [llength $header] columns: $row"
        }
        lappend lines [join $row ,]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
