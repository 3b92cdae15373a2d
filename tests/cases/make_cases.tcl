# This script made the synthetic *.dat inputs in tests/cases/ (run: tclsh tests/cases/make_cases.tcl).

set here [file dirname [file normalize [info script]]]

# PIECEWISE-LINEAR SIGNALS

proc value_at {points t} {
    lassign [lindex $points 0] t0 v0
    if {$t <= $t0} {
        return $v0
    }
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$t <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Rows at every breakpoint of every signal, each signal interpolated between its own breakpoints.
proc write_signals {path order signals} {
    set times {}
    foreach signal $order {
        foreach point [dict get $signals $signal] {
            lappend times [lindex $point 0]
        }
    }
    set times [lsort -real -unique $times]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel " [join [lmap signal [list time {*}$order] {format %-15s $signal}] { }]"
    foreach t $times {
        set row [list [format %.10e $t]]
        foreach signal $order {
            lappend row [format %.10e [value_at [dict get $signals $signal] $t]]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
}

proc add_pulse {points_name start width edge high} {
    upvar $points_name points
    lappend points [list $start 0] [list [expr {$start + $edge}] $high] \
            [list [expr {$start + $width}] $high] [list [expr {$start + $width + $edge}] 0]
}

proc add_code_change {signals_name time old new edge high} {
    upvar $signals_name signals
    for {set bit 0} {$bit < 4} {incr bit} {
        set before [expr {($old >> $bit) & 1}]
        set after [expr {($new >> $bit) & 1}]
        if {$before != $after} {
            dict lappend signals code$bit [list $time [expr {$before * $high}]] \
                    [list [expr {$time + $edge}] [expr {$after * $high}]]
        }
    }
}

# CONVERTER RUNS

# One conversion a sample period. trk is high in the first slot and its fall is the sampling
# instant. vin equals each level exactly at its instant and runs straight through it, rising by
# skew every half trk fall, from approach before the instant to the end of the fall. Between
# conversions vin runs slowly to the next level, so a wrong edge, threshold or reading time reads
# another input. A glitch, given as {offset volts} points around the instant, is added at every
# instant. Each code comes on a VALID strobe one slot long, latency periods after its instant, with
# the code bits settling codedelay after VALID rises.
proc conversion_run {path levels codes args} {
    set settings [dict merge {period 10e-9 vdd 1.8 latency 3 skew 0.01 trkfall 50e-12
        approach 0.5e-9 edge 50e-12 codedelay 0.2e-9 start 5e-9 glitch {}} $args]
    dict with settings {}
    set slot [expr {$period / 4.0}]
    set count [llength $levels]
    set total [expr {$count + $latency}]

    set signals [dict create trk {{0 0}} valid {{0 0}} code0 {{0 0}} code1 {{0 0}} code2 {{0 0}} \
            code3 {{0 0}}]
    set vin {}
    set instants {}
    for {set n 0} {$n < $total} {incr n} {
        set level [lindex $levels [expr {min($n, $count - 1)}]]
        set rise [expr {$start + $n * $period}]
        set fall [expr {$rise + $slot}]
        set instant [expr {$fall + $trkfall / 2.0}]
        dict lappend signals trk [list $rise 0] [list [expr {$rise + $edge}] $vdd] [list $fall $vdd] \
                [list [expr {$fall + $trkfall}] 0]
        if {$approach > $trkfall / 2.0} {
            lappend vin [list [expr {$instant - $approach}] \
                    [expr {$level - $skew * $approach / ($trkfall / 2.0)}]]
        }
        lappend vin [list $fall [expr {$level - $skew}]] [list $instant $level] \
                [list [expr {$fall + $trkfall}] [expr {$level + $skew}]]
        lappend instants $instant
    }
    if {[llength $glitch] > 0} {
        set vin [add_glitch $vin $instants $glitch]
    }
    dict set signals vin $vin

    set old 0
    for {set n 0} {$n < $count} {incr n} {
        set strobe [expr {$start + ($n + $latency) * $period + $slot + 0.1e-9}]
        set points [dict get $signals valid]
        add_pulse points $strobe $slot $edge $vdd
        dict set signals valid $points
        set new [lindex $codes $n]
        add_code_change signals [expr {$strobe + $codedelay}] $old $new $edge $vdd
        set old $new
    }
    set end [expr {$start + $total * $period}]
    foreach signal [dict keys $signals] {
        dict lappend signals $signal [list $end [value_at [dict get $signals $signal] $end]]
    }
    write_signals $path {trk vin valid code0 code1 code2 code3} $signals
}

# Sum of a signal and a glitch repeated at every instant, with rows at the breakpoints of both.
proc add_glitch {points instants glitch} {
    set first [lindex $glitch 0 0]
    set last [lindex $glitch end 0]
    set times [lmap point $points {lindex $point 0}]
    foreach instant $instants {
        foreach point $glitch {
            lappend times [expr {$instant + [lindex $point 0]}]
        }
    }
    set result {}
    foreach t [lsort -real -unique $times] {
        set value [value_at $points $t]
        foreach instant $instants {
            if {$t >= $instant + $first && $t <= $instant + $last} {
                set value [expr {$value + [value_at $glitch [expr {$t - $instant}]]}]
            }
        }
        lappend result [list $t $value]
    }
    return $result
}

# Levels straddling each transition by 2 mV, so the code-density estimate is the transition itself.
# Spans give other distances below and above for some transitions, as k {below above}.
proc straddle {transitions {spans {}}} {
    set levels [list 0.51]
    set codes [list 0]
    set k 0
    foreach transition $transitions {
        incr k
        lassign {0.002 0.002} below above
        if {[dict exists $spans $k]} {
            lassign [dict get $spans $k] below above
        }
        lappend levels [expr {$transition - $below}] [expr {$transition + $above}]
        lappend codes [expr {$k - 1}] $k
    }
    lappend levels 1.29
    lappend codes 15
    return [list $levels $codes]
}

proc transitions {shifts} {
    set result {}
    for {set k 1} {$k <= 15} {incr k} {
        set shift [expr {[dict exists $shifts $k] ? [dict get $shifts $k] : 0.0}]
        lappend result [expr {0.5 + 0.05 * $k + $shift}]
    }
    return $result
}

proc ideal {vin} {
    set code [expr {int(floor(($vin - 0.5) / 0.05))}]
    return [expr {max(0, min(15, $code))}]
}

# Transition 3 low by 0.4 LSB and 12 high by 0.3 LSB, then the other way round.
lassign [straddle [transitions {3 -0.02 12 0.015}]] levels codes
conversion_run [file join $here ramp_shift_a.dat] $levels $codes
lassign [straddle [transitions {3 0.015 12 -0.02}]] levels codes
conversion_run [file join $here ramp_shift_b.dat] $levels $codes

# A 1.2 V supply with a 1 ns trk fall: only a vdd/2 threshold finds the instants.
lassign [straddle [transitions {5 0.01}]] levels codes
conversion_run [file join $here ramp_vdd.dat] $levels $codes vdd 1.2 trkfall 1e-9

# Codes two periods after their instants.
lassign [straddle [transitions {9 -0.01}]] levels codes
conversion_run [file join $here ramp_latency.dat] $levels $codes latency 2

# The sampling gates kick vin at every instant, by -29.5 mV at the trk crossing and not at all
# before -80 ps or after +80 ps, on the transitions of ramp_shift_a.
set kick {{-80e-12 0} {-60e-12 0.0013} {-40e-12 0.0025} {-20e-12 -0.021} {0 -0.0295} {20e-12 -0.019}
    {40e-12 -0.005} {80e-12 0}}
lassign [straddle [transitions {3 -0.02 12 0.015}]] levels codes
conversion_run [file join $here ramp_glitch.dat] $levels $codes glitch $kick

# Transition 4 straddled 25 mV below and 5 mV above, so its midpoint is 0.2 LSB low across a gap of
# 0.6 LSB, and transition 11 0.4 LSB high; then the other way round.
lassign [straddle [transitions {11 0.02}] {4 {0.025 0.005}}] levels codes
conversion_run [file join $here ramp_gap_a.dat] $levels $codes
lassign [straddle [transitions {4 0.02}] {11 {0.025 0.005}}] levels codes
conversion_run [file join $here ramp_gap_b.dat] $levels $codes

# A ramp of 30 mV (0.6 LSB) steps from 0.505 V with ideal codes: every third transition has its
# midpoint on the ideal point and the others are 0.2 LSB off.
set levels {}
for {set step 0} {$step < 28} {incr step} {
    lappend levels [expr {0.505 + 0.03 * $step}]
}
conversion_run [file join $here ramp_step.dat] $levels [lmap vin $levels {ideal $vin}]

# Code 7 never comes out, code 8 stands in for it (one code off, not gross), and two conversions
# are gross errors, one by 5 codes and one by exactly 2.
set levels {}
set codes {}
for {set step 0} {$step < 40} {incr step} {
    set vin [expr {0.505 + 0.02 * $step}]
    set code [ideal $vin]
    if {$code == 7} {
        set code 8
    }
    if {$step == 10} {
        set code 9
    }
    if {$step == 30} {
        incr code 2
    }
    lappend levels $vin
    lappend codes $code
}
conversion_run [file join $here ramp_gross.dat] $levels $codes

# Every code 0: no transition can be placed.
conversion_run [file join $here ramp_stuck.dat] {0.6 0.8 1.0 1.2} {0 0 0 0}

# A single conversion gives one sampling instant per latency.
conversion_run [file join $here ramp_short.dat] {0.7} {4} latency 0

# A near-Nyquist tone with code errors of +2 and -3, then the other way round.
proc tone_levels {} {
    set levels {}
    for {set n 0} {$n < 40} {incr n} {
        lappend levels [expr {0.9 + 0.38 * sin(3.14159265358979 * 0.9 * $n + 0.3)}]
    }
    return $levels
}
set levels [tone_levels]
set codes [lmap vin $levels {ideal $vin}]
lset codes 2 [expr {[lindex $codes 2] + 2}]
lset codes 11 [expr {[lindex $codes 11] - 3}]
conversion_run [file join $here tone_a.dat] $levels $codes
set codes [lmap vin $levels {ideal $vin}]
lset codes 2 [expr {[lindex $codes 2] - 3}]
lset codes 11 [expr {[lindex $codes 11] + 2}]
conversion_run [file join $here tone_b.dat] $levels $codes
conversion_run [file join $here tone_exact.dat] $levels [lmap vin $levels {ideal $vin}]
conversion_run [file join $here tone_glitch.dat] $levels [lmap vin $levels {ideal $vin}] glitch $kick

# WAKE RUNS

# Each window is {start length codes first}: PD falls at start, CLK rises 1 ns later and every
# 2.5 ns after, and the strobes come on every fourth CLK edge from edge first. PD rises again at
# start + length, except after the last window, where the data end instead.
proc wake_run {path windows args} {
    set settings [dict merge {vdd 1.8 clock 2.5e-9 edge 50e-12} $args]
    dict with settings {}
    set signals [dict create pd [list [list 0 $vdd]] clk {{0 0}} valid {{0 0}} code0 {{0 0}} \
            code1 {{0 0}} code2 {{0 0}} code3 {{0 0}}]
    set remaining [llength $windows]
    foreach window $windows {
        lassign $window start length codes first
        incr remaining -1
        set end [expr {$start + $length}]
        dict lappend signals pd [list $start $vdd] [list [expr {$start + $edge}] 0] [list $end 0]
        if {$remaining > 0} {
            dict lappend signals pd [list [expr {$end + $edge}] $vdd]
        }
        set clock_points [dict get $signals clk]
        for {set edge_time [expr {$start + 1e-9}]} {$edge_time + $clock < $end} \
                {set edge_time [expr {$edge_time + $clock}]} {
            add_pulse clock_points $edge_time [expr {$clock / 2.0}] $edge $vdd
        }
        dict set signals clk $clock_points
        set old 0
        set number $first
        foreach code $codes {
            set strobe [expr {$start + 1e-9 + ($number - 1) * $clock + 0.1e-9}]
            set points [dict get $signals valid]
            add_pulse points $strobe $clock $edge $vdd
            dict set signals valid $points
            add_code_change signals $strobe $old $code $edge $vdd
            set old $code
            incr number 4
        }
        if {$remaining > 0} {
            add_code_change signals $end $old 0 $edge $vdd
        }
    }
    foreach signal [dict keys $signals] {
        dict lappend signals $signal [list $end [value_at [dict get $signals $signal] $end]]
    }
    write_signals $path {pd clk valid code0 code1 code2 code3} $signals
}

# Window 1 settles at its fourth strobe (CLK edge 25, sample clock 7), window 2 at its second
# (edge 15, sample clock 4); then the other way round.
set slow {3 9 7 9 9 9 9 9}
set fast {5 4 4 4 4 4}
wake_run [file join $here wake_a.dat] [list [list 10e-9 110e-9 $slow 13] [list 150e-9 85e-9 $fast 11]]
wake_run [file join $here wake_b.dat] [list [list 10e-9 85e-9 $fast 11] [list 120e-9 110e-9 $slow 13]]

# A window with three strobes.
wake_run [file join $here wake_few.dat] [list [list 10e-9 110e-9 $slow 13] [list 150e-9 50e-9 {4 4 4} 11]]

# PD never falls.
write_signals [file join $here wake_nopd.dat] {pd clk valid code0 code1 code2 code3} \
        [dict create pd {{0 1.8} {50e-9 1.8}} clk {{0 0}} valid {{0 0}} code0 {{0 0}} code1 {{0 0}} \
        code2 {{0 0}} code3 {{0 0}}]

# LOOP GAIN

# Gain and phase straight in log frequency, so the interpolated crossing is exact: the gain falls
# 20 dB a decade through 0 dB at 10^crossing Hz, and the phase falls from 0 at 100 Hz to
# margin - 180 there. Beyond the crossing the phase is written wrapped into -180 to 180.
proc loop_run {path crossing margin} {
    set channel [open $path w]
    puts $channel " frequency       gain_db         phase_deg"
    for {set step 0} {$step <= 64} {incr step} {
        set decade [expr {2.0 + $step / 8.0}]
        set gain [expr {20.0 * ($crossing - $decade)}]
        set phase [expr {($margin - 180.0) * ($decade - 2.0) / ($crossing - 2.0)}]
        while {$phase < -180.0} {
            set phase [expr {$phase + 360.0}]
        }
        puts $channel [format " %.10e  %.10e  %.10e" [expr {10.0 ** $decade}] $gain $phase]
    }
    close $channel
}

foreach folder {margin_a margin_b margin_flat margin_low margin_wrap margin_garbled margin_nophase} {
    file delete -force [file join $here $folder]
    file mkdir [file join $here $folder]
}
loop_run [file join $here margin_a az_fast.dat] 8.33 62.5
loop_run [file join $here margin_a az_slow.dat] 7.71 74.0
loop_run [file join $here margin_b az_fast.dat] 8.33 74.0
loop_run [file join $here margin_b az_slow.dat] 7.71 62.5

# No crossing: the gain stays above 0 dB.
loop_run [file join $here margin_flat az_fast.dat] 8.33 62.5
loop_run [file join $here margin_flat az_flat.dat] 12.0 62.5

# The phase passes -180 before the gain crossing, so the margin is negative.
loop_run [file join $here margin_wrap az_fast.dat] 8.0 -20.0

# Gain under 0 dB at the lowest frequency.
loop_run [file join $here margin_low az_low.dat] 1.5 62.5

# DAMAGED FILES

proc damage {from to line_number replacement} {
    set channel [open [file join $::here $from]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines $line_number $replacement
    set channel [open [file join $::here $to] w]
    puts $channel [join $lines \n]
    close $channel
}

proc drop_column {from to name} {
    set channel [open [file join $::here $from]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set position [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] $name]
    set channel [open [file join $::here $to] w]
    foreach line $lines {
        puts $channel " [join [lreplace [regexp -all -inline {\S+} $line] $position $position] {  }]"
    }
    close $channel
}

damage ramp_shift_a.dat ramp_garbled.dat 40 " 1.2500000000e-08  1.8000000000e+00  0.62x  0.0  0.0  0.0  0.0  0.0"
damage ramp_shift_a.dat ramp_short_row.dat 40 " 1.2500000000e-08  1.8000000000e+00  0.62"
drop_column ramp_shift_a.dat ramp_novalid.dat valid
damage wake_a.dat wake_garbled.dat 30 " 2.0e-08  0.0  1.8  0.0  0.0  0.0  ?  0.0"
drop_column wake_a.dat wake_noclk.dat clk
file copy -force [file join $here margin_a az_fast.dat] [file join $here margin_garbled az_fast.dat]
damage [file join margin_a az_slow.dat] [file join margin_garbled az_slow.dat] 12 " 1.0e+03  nan  -20.0"
drop_column [file join margin_a az_fast.dat] [file join margin_nophase az_fast.dat] phase_deg
