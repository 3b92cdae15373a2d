# This script made the synthetic *.dat inputs and *.spice netlists in tests/cases/
# (run: tclsh tests/cases/make_cases.tcl).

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

# NEAR-NYQUIST TONE
# The tone of benches/tone.spice: 31 cycles in 64 conversions about 0.9 V. Most runs hold four
# wake conversions of a DC input and then a record of 64 conversions of the 0.39 V tone. The wake
# input is 0.905 V, the middle of code 8; the bench holds 0.9 V, which is the transition from 7 to 8.
proc tone_levels {peak count} {
    set levels {}
    for {set n 0} {$n < $count} {incr n} {
        lappend levels [expr {0.9 + $peak * sin(2.0 * 3.14159265358979 * 31.0 * $n / 64.0 + 0.3)}]
    }
    return $levels
}
set tone_wake {0.905 0.905 0.905 0.905}
set tone_record [tone_levels 0.39 64]
set tone_all [concat $tone_wake $tone_record]
set tone_exact [lmap vin $tone_all {ideal $vin}]

# Code errors of +2 and -3 at conversions 2 and 11 of the record, then the other way round.
set tone_codes $tone_exact
lset tone_codes 6 [expr {[lindex $tone_codes 6] + 2}]
lset tone_codes 15 [expr {[lindex $tone_codes 15] - 3}]
conversion_run [file join $here tone_a.dat] $tone_all $tone_codes
set tone_codes $tone_exact
lset tone_codes 6 [expr {[lindex $tone_codes 6] - 3}]
lset tone_codes 15 [expr {[lindex $tone_codes 15] + 2}]
conversion_run [file join $here tone_b.dat] $tone_all $tone_codes
conversion_run [file join $here tone_exact.dat] $tone_all $tone_exact
conversion_run [file join $here tone_glitch.dat] $tone_all $tone_exact glitch $kick

# The last wake conversion 5 codes off (code 3) and the first of the record 2 codes off.
set tone_codes $tone_exact
lset tone_codes 3 3
lset tone_codes 4 [expr {[lindex $tone_codes 4] + 2}]
conversion_run [file join $here tone_wake.dat] $tone_all $tone_codes

# Ideal codes of a tone of half the peak, 0.195 V.
set tone_half [concat $tone_wake [tone_levels 0.195 64]]
conversion_run [file join $here tone_half.dat] $tone_half [lmap vin $tone_half {ideal $vin}]

# Ideal codes with their bits wired in reverse order (bit 0 for bit 3, bit 1 for bit 2), and ideal
# codes inverted (15 - code).
proc reverse_bits {code} {
    expr {(($code & 1) << 3) | (($code & 2) << 1) | (($code & 4) >> 1) | (($code & 8) >> 3)}
}
conversion_run [file join $here tone_swapped.dat] $tone_all [lmap code $tone_exact {reverse_bits $code}]
conversion_run [file join $here tone_inverted.dat] $tone_all [lmap code $tone_exact {expr {15 - $code}}]

# A record alone, on the tone's input, whose codes are a known sine with a third harmonic, rounded:
# round(7.5 + 6 sin(theta) + 0.8 sin(3 theta)), theta = 2 pi 31 n / 64 + 1.1 (tests/tone.test
# computes the same codes).
set tone_codes {}
for {set n 0} {$n < 64} {incr n} {
    set theta [expr {2.0 * 3.14159265358979 * 31.0 * $n / 64.0 + 1.1}]
    lappend tone_codes [expr {int(round(7.5 + 6.0 * sin($theta) + 0.8 * sin(3.0 * $theta)))}]
}
conversion_run [file join $here tone_sine.dat] $tone_record $tone_codes

# Ideal codes of 63 conversions of the tone alone: one short of a record.
set tone_short [lrange $tone_record 0 62]
conversion_run [file join $here tone_short.dat] $tone_short [lmap vin $tone_short {ideal $vin}]

# Records that no sine fits: every code 8, which the fit matches with no residual, and codes
# alternating 7 and 8, which hold nothing at 31 cycles.
conversion_run [file join $here tone_flat.dat] $tone_record [lrepeat 64 8]
conversion_run [file join $here tone_alternate.dat] $tone_record [lrepeat 32 7 8]

# WAKE RUNS

# Each window is {start length codes first strobed}: PD falls at start, CLK rises 1 ns later and
# every 2.5 ns after, and the codes change on every fourth CLK edge from edge first. VALID strobes
# the changes from edge strobed on, or all of them when strobed is left out. PD rises again at
# start + length, except after the last window, where the data end instead.
proc wake_run {path windows args} {
    set settings [dict merge {vdd 1.8 clock 2.5e-9 edge 50e-12} $args]
    dict with settings {}
    set signals [dict create pd [list [list 0 $vdd]] clk {{0 0}} valid {{0 0}} code0 {{0 0}} \
            code1 {{0 0}} code2 {{0 0}} code3 {{0 0}}]
    set remaining [llength $windows]
    foreach window $windows {
        lassign $window start length codes first strobed
        if {$strobed eq ""} {
            set strobed $first
        }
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
            set update [expr {$start + 1e-9 + ($number - 1) * $clock + 0.1e-9}]
            if {$number >= $strobed} {
                set points [dict get $signals valid]
                add_pulse points $update $clock $edge $vdd
                dict set signals valid $points
            }
            add_code_change signals $update $old $code $edge $vdd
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

# Codes change at every sample clock from 4 (CLK edge 16). Window 1 settles at sample clock 6 and
# is strobed from 7, window 2 settles at 5 and is strobed from 6.
wake_run [file join $here wake_early.dat] [list [list 10e-9 110e-9 {2 11 6 6 6 6 6} 16 28] \
        [list 150e-9 110e-9 {13 5 5 5 5 5 5} 16 24]]

# The first window strobes four codes before settling at sample clock 8. The second shows code 1
# unstrobed at sample clock 4 and strobes one more before settling at 6. Then the other way round,
# and then the first order again with every change and strobe three CLK edges earlier.
set four_unsettled {3 7 5 12 9 9 9}
set one_unsettled {1 6 4 4 4 4 4}
wake_run [file join $here wake_unsettled_a.dat] [list [list 10e-9 110e-9 $four_unsettled 16 16] \
        [list 150e-9 110e-9 $one_unsettled 16 20]]
wake_run [file join $here wake_unsettled_b.dat] [list [list 10e-9 110e-9 $one_unsettled 16 20] \
        [list 150e-9 110e-9 $four_unsettled 16 16]]
wake_run [file join $here wake_unsettled_shift.dat] [list [list 10e-9 110e-9 $four_unsettled 13 13] \
        [list 150e-9 110e-9 $one_unsettled 13 17]]

# Window 2 ends after CLK edge 15, so it holds no sample clock from 4 on.
wake_run [file join $here wake_short.dat] [list [list 10e-9 110e-9 $slow 13] [list 150e-9 40e-9 {7 7 7 7} 1]]

# CLK stops at edge 16 of window 1, which changes to code 9 there, and starts again in window 2.
wake_run [file join $here wake_stop.dat] [list [list 10e-9 42e-9 {7 7 7 9} 4] [list 90e-9 85e-9 $fast 11]]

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

# EXTRACTED NETLISTS
# Flat netlists in the form that signoff extract writes, with the slice's quiet nets, for
# scripts/netcap.tcl. Values are in fF. latch gives the couplings LAT-REF, LAT-SA, LAT-SB, LATB-REF,
# LATB-SA and LATB-SB. Lines holding drop are left out and extra lines are added before .ends.
proc slice_netlist {name latch {extra {}} {drop ""}} {
    lassign $latch lat_ref lat_sa lat_sb latb_ref latb_sa latb_sb
    set lines [list \
        "C0 xamp_g1 VSS 10e-15" \
        "C1 xamp_g1 xamp_o1 0.3f" \
        "C2 xamp_g1 VDD 2e-15" \
        "C3 xamp_o1 VSS 20e-15" \
        "C4 VDD xamp_o1 5fF" \
        "C5 xamp_o2 xamp_o1 0.4e-15" \
        "C6 xamp_g2 VSS 16e-15" \
        "C7 xamp_g2 xamp_o2 0.35e-15" \
        "C8 xamp_o2 xamp_g2 0.25e-15" \
        "C9 xamp_o2 VSS 70e-15" \
        "C10 xamp_o2 x3 0.2e-15" \
        "C11 x3 xamp_g3 0.1e-15" \
        "C12 x3 VSS 3.5e-15" \
        "C13 plate VSS 40e-15" \
        "C14 plate xamp_g1 9e-15" \
        "C15 xamp_g3 VSS 9e-15" \
        "C16 VSS xamp_g3 4e-15" \
        "C17 p1l VSS 12e-15" \
        "C18 p1l VDD 13e-15" \
        "C19 p3l VSS 20e-15" \
        "C20 p3l xamp_g3 11e-15" \
        "C21 LAT xlat_ref ${lat_ref}e-15" \
        "C22 xlat_sa LAT ${lat_sa}e-15" \
        "C23 LAT xlat_sb ${lat_sb}e-15" \
        "C24 xlat_latb xlat_ref ${latb_ref}e-15" \
        "C25 xlat_latb xlat_sa ${latb_sa}e-15" \
        "C26 xlat_sb xlat_latb ${latb_sb}e-15" \
        "X0 xamp_o1 xamp_g1 VSS VSS sky130_fd_pr__nfet_01v8 ad=2 pd=5 as=7 ps=11 w=1 l=0.15" \
        "X1 VDD xamp_g2 xamp_o2 VDD sky130_fd_pr__pfet_01v8 ad=9 pd=13 as=3\n+ ps=4 w=2 l=0.15" \
        "X2 x3 xamp_g3 x3 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=1 l=0.35" \
        "X3 xamp_g1 plate sky130_fd_pr__cap_mim_m3_1 l=10 w=10" \
        "X4 plate TRKP VIN VDD sky130_fd_pr__pfet_01v8_lvt ad=2 pd=6 as=2 ps=6 w=2 l=0.35" \
        "X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=9 ps=20 w=0.42 l=0.15"]
    set channel [open [file join $::here $name] w]
    puts $channel "* slice, written by tests/cases/make_cases.tcl"
    puts $channel ".subckt slice VIN TRKP LAT VDD VSS"
    foreach line [concat $lines $extra] {
        if {$drop eq "" || [string first $drop $line] < 0} {
            puts $channel $line
        }
    }
    puts $channel ".ends slice"
    close $channel
}

# The worst latch coupling first on LAT and last on LATB, then the other way round.
slice_netlist netcap_a.spice {0.15 0.05 0.1 0.02 0.03 0.25}
slice_netlist netcap_b.spice {0.1 0.05 0.15 0.25 0.03 0.02}

# Netlists that must fail: a quiet net missing, a model without junction parameters, a C value that
# is no number, a MOS device with three terminals, and one without ps.
set latch {0.15 0.05 0.1 0.02 0.03 0.25}
slice_netlist netcap_nonet.spice $latch {} xlat_sb
slice_netlist netcap_model.spice $latch \
        {"X6 xamp_o1 xamp_g1 VSS VSS sky130_fd_pr__nfet_03v3_nvt ad=1 pd=4 as=1 ps=4 w=1 l=0.5"}
slice_netlist netcap_garbled_c.spice $latch {"C27 xamp_o1 VSS 1.2e-1.5"}
slice_netlist netcap_garbled_device.spice $latch \
        {"X7 xamp_o1 xamp_g1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15"}
slice_netlist netcap_no_ps.spice $latch \
        {"X8 xamp_o1 xamp_g1 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 w=1 l=0.15"}
