set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here params.tcl]
set root [file dirname $here]

# SETTINGS
# The slice runs find their trip points by bisection from 20 mV either side of the tap, to 0.3 mV
# in fast mode and 0.6 mV in the longer slow runs, and time the decision at two overdrives above
# them. The tracking lag comes from two input ramps of opposite slope through the tap, near the
# slope of the near-Nyquist tone.
set window_mv 20
set steps {fast 7 slow 6}
set large_mv 20
set small_mv 1
set slope_v_per_ns 0.1
set slices {1 bottom 8 middle 15 top}

# OPTIONS
set logs ""
set out ""
foreach {option value} $argv {
    switch -- $option {
        -logs {set logs $value}
        -out {set out $value}
        default {deck::fail "unknown option $option (known: -logs FOLDER, -out FILE)"}
    }
}
if {[llength $argv] % 2} {
    deck::fail "option [lindex $argv end] needs a value"
}
if {$logs eq ""} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            deck::fail "$name is not set: run this from signoff, or give -logs"
        }
    }
    set folder $env(SIGNOFF_DIR)
} else {
    set folder $logs
}
if {$out eq ""} {
    set out [file join $folder citrine_params.txt]
}

# DECKS

proc deck_head {title body} {
    global env root
    return [join [list $title \
            ".include $env(SIGNOFF_HEADER)" \
            ".include $env(SIGNOFF_NETLIST)" \
            ".include \$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
            $body] \n]
}

proc ladder_deck {} {
    set lines [list \
            ".param pd_release=1n" \
            ".include benches/blocks_ladder.spice" \
            ".csparam vdd_level={vdd}" \
            ".control" \
            "set num_threads=1" \
            "save [join [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat v(tap $k )}]]" \
            "" \
            "* RUNNING" \
            "alter @vpdn\[pwl\] = \[ 0 \$&vdd_level 1 \$&vdd_level \]" \
            "op"]
    for {set k 1} {$k <= 15} {incr k} {
        lappend lines "let level = v(tap$k)" "echo \"result tap_${k}_v = \$&level\""
        if {$k in {1 8 15}} {
            lappend lines "set running_$k = \"\$&level\""
        }
    }
    lappend lines "" "* POWER-DOWN" \
            "alter @vpdn\[pwl\] = \[ 0 0 1 0 \]" \
            "op" \
            "let level = v(tap1)" \
            "echo \"result tap_down_v = \$&level\"" \
            "set down = \"\$&level\""

    # Release
    # Each tap's distance from its running level is timed at 1/e and 1/e^3 of its start.
    lappend lines "" "* RELEASE" \
            "alter @vpdn\[pwl\] = \[ 0 0 1n 0 1.17n \$&vdd_level \]" \
            "tran 20p 80n"
    foreach k {1 8 15} {
        lappend lines \
                "let first = \$running_$k + (\$down - \$running_$k)*exp(-1)" \
                "let third = \$running_$k + (\$down - \$running_$k)*exp(-3)" \
                "meas tran first_$k when v(tap$k)=\$&first fall=1" \
                "meas tran third_$k when v(tap$k)=\$&third fall=1" \
                "let tau = (third_$k - first_$k)/2*1e9" \
                "echo \"result wake_tau_${k}_ns = \$&tau\""
    }
    lappend lines "rusage time" ".endc" ".end"
    return [deck_head "citrine-flash block runs: ladder taps, power-down level and release" \
            [join $lines \n]]
}

# Control lines that hold the input of the slice at tap k at a level
proc set_input {k level} {
    return [list "let level = $level" "alter @vvin$k\[pwl\] = \[ 0 \$&level 1 \$&level \]"]
}

proc slice_deck {mode} {
    global env root slices window_mv steps large_mv small_mv slope_v_per_ns
    set slot [expr {$mode eq "fast" ? "2.5n" : "10n"}]
    set fast [expr {$mode eq "fast" ? 1 : 0}]
    set timing [deck::controller_timing [file join $root benches controller.spice]]
    set lines [list \
            ".include cells/slice.spice" \
            ".include cells/slice_loaded.spice" \
            $timing \
            ".param slot=$slot fast=$fast start=1n" \
            ".include benches/blocks_slice.spice" \
            ".csparam half={vdd/2}" \
            ".csparam start_edge={start}" \
            ".csparam edge_s3={start + 2*slot}" \
            ".csparam read_time={start + 3*slot + min(slot/2, 2.5n)}" \
            ".csparam run_end={start + 3*slot + min(slot/2, 2.5n) + 20p}" \
            ".csparam lag_end={start + clock_to_fall + 1.3n}" \
            ".csparam lag_middle={start + clock_to_fall + 0.3n}" \
            ".control" \
            "set num_threads=1" \
            "option chgtol=1e-16 reltol=1e-4 bypass=0" \
            "save v(trkn) v(tap1) v(tap8) v(tap15) v(d1) v(d8) v(d15) v(vin1_pin) v(vin8_pin)\
                    v(vin15_pin) v(xslice1.xs.plate) v(xslice8.xs.plate) v(xslice15.xs.plate)" \
            "" \
            "* TAPS" \
            "op"]
    foreach {k place} $slices {
        lappend lines "let level = v(tap$k)" "set tap_$k = \"\$&level\"" \
                "echo \"result tap_${k}_v = \$&level\""
    }

    # Tracking lag
    # Each input crosses its tap near the sampling instant. VIN less the held plate is read as the
    # ramp measurement reads the pin, ahead of the gates' kick and extrapolated to the instant.
    if {$mode eq "fast"} {
        lappend lines "" "* TRACKING LAG"
        foreach {sign name} {1 rising -1 falling} {
            foreach {k place} $slices {
                lappend lines \
                        "let start_level = \$tap_$k - ($sign)*$slope_v_per_ns*1e9*\$&lag_middle" \
                        "let end_level = \$tap_$k + ($sign)*$slope_v_per_ns*1e9*(\$&lag_end - \$&lag_middle)" \
                        "alter @vvin$k\[pwl\] = \[ 0 \$&start_level \$&lag_end \$&end_level \]"
            }
            lappend lines "tran 10p \$&lag_end" \
                    "meas tran instant when v(trkn)=\$&half fall=1" \
                    "let aperture = (instant - \$&start_edge)*1e9" \
                    "set aperture_$name = \"\$&aperture\"" \
                    "let near_time = instant - 0.2n" \
                    "let far_time = instant - 0.4n" \
                    "let hold_time = instant + 0.4n"
            foreach {k place} $slices {
                lappend lines \
                        "meas tran near_$k find v(vin${k}_pin) at=\$&near_time" \
                        "meas tran far_$k find v(vin${k}_pin) at=\$&far_time" \
                        "meas tran held_$k find v(xslice$k.xs.plate) at=\$&hold_time" \
                        "let gap = 2*near_$k - far_$k - held_$k" \
                        "set gap_${name}_$k = \"\$&gap\""
            }
        }
        foreach {k place} $slices {
            lappend lines "let lag = (\$gap_rising_$k - \$gap_falling_$k)/(2*$slope_v_per_ns)" \
                    "echo \"result lag_${k}_ns = \$&lag\""
        }
        lappend lines "echo \"result aperture_ns = \$aperture_rising\""
    }

    # Bisection
    # An end that no decision of the search has confirmed is tried once more at the end, so that a
    # trip point outside the window fails the run instead of giving the window's edge.
    lappend lines "" "* TRIP POINTS"
    foreach {k place} $slices {
        lappend lines "set low_$k = -${window_mv}e-3" "set high_$k = ${window_mv}e-3" \
                "set low_seen_$k = 0" "set high_seen_$k = 0"
    }
    lappend lines "repeat [dict get $steps $mode]"
    foreach {k place} $slices {
        lappend lines "  let middle = (\$low_$k + \$high_$k)/2" "  set middle_$k = \"\$&middle\""
        foreach line [set_input $k "\$tap_$k + \$middle_$k"] {
            lappend lines "  $line"
        }
    }
    lappend lines "  tran 10p \$&run_end"
    foreach {k place} $slices {
        lappend lines "  meas tran decision_$k find v(d$k) at=\$&read_time" \
                "  if decision_$k > \$&half" \
                "    set high_$k = \"\$middle_$k\"" "    set high_seen_$k = 1" \
                "  else" \
                "    set low_$k = \"\$middle_$k\"" "    set low_seen_$k = 1" \
                "  end"
    }
    lappend lines "end"
    lappend lines "let unconfirmed = 0"
    foreach {k place} $slices {
        lappend lines "let unconfirmed = unconfirmed + 2 - \$low_seen_$k - \$high_seen_$k"
    }
    lappend lines "if unconfirmed > 0"
    foreach {k place} $slices {
        lappend lines "  let edge = \$low_$k" "  let expect = 0" \
                "  if \$high_seen_$k = 0" "    let edge = \$high_$k" "    let expect = 1" "  end"
        foreach line [set_input $k "\$tap_$k + edge"] {
            lappend lines "  $line"
        }
        lappend lines "  set expect_$k = \"\$&expect\""
    }
    lappend lines "  tran 10p \$&run_end"
    foreach {k place} $slices {
        lappend lines "  meas tran edge_decision_$k find v(d$k) at=\$&read_time" \
                "  if (edge_decision_$k > \$&half) ne \$expect_$k" \
                "    echo \"Error: slice $k trips outside +/-$window_mv mV of its tap, $mode mode\"" \
                "    quit 1" \
                "  end"
    }
    lappend lines "end"
    foreach {k place} $slices {
        lappend lines "let trip = (\$low_$k + \$high_$k)/2" "set trip_$k = \"\$&trip\"" \
                "let trip_mv = trip*1e3" "echo \"result trip_${k}_mv = \$&trip_mv\""
    }

    # Decision delay
    # D's crossing at vdd/2 from the clock edge that raises LAT, where the controller's input
    # bridge reads it.
    lappend lines "" "* DECISION DELAY"
    foreach {size overdrive_mv} [list large $large_mv small $small_mv] {
        foreach {k place} $slices {
            lappend lines {*}[set_input $k "\$tap_$k + \$trip_$k + ${overdrive_mv}e-3"]
        }
        lappend lines "tran 10p \$&run_end"
        foreach {k place} $slices {
            lappend lines "meas tran crossing_${size}_$k when v(d$k)=\$&half rise=1" \
                    "let delay = (crossing_${size}_$k - \$&edge_s3)*1e9" \
                    "echo \"result delay_${size}_${k}_ns = \$&delay\""
        }
    }
    lappend lines "echo \"result overdrive_large_mv = $large_mv\"" \
            "echo \"result overdrive_small_mv = $small_mv\"" \
            "rusage time" ".endc" ".end"
    return [deck_head "citrine-flash block runs: slices at taps 1, 8 and 15, $mode mode" \
            [join $lines \n]]
}

# SIMULATION
set runs {ladder slice_fast slice_slow}
if {$logs eq ""} {
    deck::write_file [file join $folder ladder.sp] [ladder_deck]
    deck::write_file [file join $folder slice_fast.sp] [slice_deck fast]
    deck::write_file [file join $folder slice_slow.sp] [slice_deck slow]
    foreach run $runs {
        deck::run [file join $folder $run.sp]
    }
}

# RESULTS
foreach run $runs {
    set log [file join $folder $run.log]
    set text [deck::read_file $log]
    set cpu($run) [deck::cpu_seconds $text $log]
    set wanted {}
    if {$run eq "ladder"} {
        for {set k 1} {$k <= 15} {incr k} {
            lappend wanted tap_${k}_v
        }
        lappend wanted tap_down_v wake_tau_1_ns wake_tau_8_ns wake_tau_15_ns
    } else {
        foreach {k place} $slices {
            lappend wanted tap_${k}_v trip_${k}_mv delay_large_${k}_ns delay_small_${k}_ns
            if {$run eq "slice_fast"} {
                lappend wanted lag_${k}_ns
            }
        }
        if {$run eq "slice_fast"} {
            lappend wanted aperture_ns
        }
        lappend wanted overdrive_large_mv overdrive_small_mv
    }
    set result($run) [deck::results $text $log $wanted]
}

# PARAMETERS
# One wake constant and one decision delay serve every slice, so the slowest of the three taps
# is taken for each.
set values [dict create]
set ladder $result(ladder)
for {set k 1} {$k <= 15} {incr k} {
    dict set values tap$k [dict get $ladder tap_${k}_v]
}
dict set values tap_down [dict get $ladder tap_down_v]
dict set values wake_tau_ns [tcl::mathfunc::max {*}[lmap k {1 8 15} {dict get $ladder wake_tau_${k}_ns}]]
foreach mode {fast slow} {
    set slice $result(slice_$mode)
    set large [dict get $slice overdrive_large_mv]
    set small [dict get $slice overdrive_small_mv]
    if {$large <= $small || $small <= 0} {
        deck::fail "slice_$mode: overdrives $large and $small mV are not two positive sizes, larger first"
    }
    foreach {k place} $slices {
        dict set values trip_${mode}_$place [expr {[dict get $slice trip_${k}_mv] / 1e3}]
        if {$mode eq "fast"} {
            dict set values track_${place}_ns [dict get $slice lag_${k}_ns]
        }
    }
    if {$mode eq "fast"} {
        dict set values aperture_ns [dict get $slice aperture_ns]
    }
    set decisions [lmap {k place} $slices {dict get $slice delay_large_${k}_ns}]
    set growths [lmap {k place} $slices {
        expr {([dict get $slice delay_small_${k}_ns] - [dict get $slice delay_large_${k}_ns])
                / log($large / $small)}
    }]
    dict set values decision_${mode}_ns [tcl::mathfunc::max {*}$decisions]
    dict set values regeneration_${mode}_ns [tcl::mathfunc::max {*}$growths]
    dict set values overdrive_v [expr {$large / 1e3}]
}
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unknown"}]
params::write $out $values [list \
        "generated by scripts/blocks.tcl from the block runs at corner $corner" \
        "units: V, ns; trip points less their taps"]

# REPORT
params::report $values
foreach run $runs {
    puts [format "blocks_%s_cpu_s = %.4g" $run $cpu($run)]
}
