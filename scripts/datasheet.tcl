source [file join [file dirname [file normalize [info script]]] codes.tcl]
source [file join [file dirname [file normalize [info script]]] records.tcl]

# OPTIONS
# -run is the build/signoff folder of a whole sign-off run (both configurations), -noise the folder
# that holds noise_CORNER runs, -out where the datasheet and its plots go.
set options [codes::parse_options $argv {
    run build/signoff noise build out doc limits signoff sweep doc/sweep records doc
    corners "tt ss_cold ff_hot" label "the last sign-off run"
}]
set corners [dict get $options corners]
set run [dict get $options run]
set out [dict get $options out]

# PLOTS
# Each plot is a gnuplot script with its data files under the build folder, drawn into -out.
proc gnuplot {name script} {
    global work out
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo size 900,520 font 'Sans,9' noenhanced"
    puts $channel "set output '[file join $out $name.png]'"
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message]} {
        codes::fail "gnuplot failed on $path: $message"
    }
}

proc write_data {name rows} {
    global work
    set path [file join $work $name.dat]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc plot_sweeps {tables} {
    global corners
    set script "set multiplot layout 2,[llength $corners]\nset key top left\nset grid\n"
    foreach quantity {A1 Td} column {4 6} label {"A1 (V/V)" "Td (ns)"} {
        foreach corner $corners {
            set lengths [lsort -real -unique [lmap row [dict get $tables $corner] {lindex $row 1}]]
            set parts {}
            foreach length $lengths {
                set rows [lsort -real -index 0 [lmap row [dict get $tables $corner] {
                    if {[lindex $row 1] != $length} continue
                    set row
                }]]
                set path [write_data sweep_${corner}_$length $rows]
                lappend parts "'$path' using 1:$column with linespoints title 'L = $length um'"
            }
            append script "set title '$quantity, $corner'\nset xlabel 'm'\nset ylabel '$label'\n"
            append script "plot [join $parts {, }]\n"
        }
    }
    append script "unset multiplot\n"
    gnuplot datasheet_sweep $script
}

proc plot_transitions {errors} {
    global corners
    set script "set multiplot layout 1,2\nset key bottom left\nset grid\nset xrange \[0.5:15.5\]\n"
    append script "set yrange \[-0.5:0.5\]\nset xlabel 'transition'\nset ylabel 'error (LSB)'\n"
    foreach mode {fast slow} {
        set parts {"0.4 with lines dashtype 2 linecolor 'gray' notitle" \
                "-0.4 with lines dashtype 2 linecolor 'gray' notitle"}
        foreach corner $corners {
            set rows {}
            set k 0
            foreach error [lindex [dict get $errors $mode $corner] 0] {
                lappend rows [list [incr k] $error]
            }
            set path [write_data transitions_${mode}_$corner $rows]
            lappend parts "'$path' using 1:2 with linespoints title '$corner'"
        }
        append script "set title '$mode mode, midpoint of each transition'\nplot [join $parts {, }]\n"
    }
    append script "unset multiplot\n"
    gnuplot datasheet_transitions $script
}

proc plot_wake {windows levels} {
    global corners
    set script "set multiplot layout 1,[llength $corners]\nset key at 12.5,11 right\nset grid\n"
    append script "set xlabel 'sample clock after PD falls'\nset ylabel 'CODE'\nset yrange \[-0.5:15.5\]\n"
    append script "set xrange \[0:13\]\nset arrow from 8,-0.5 to 8,15.5 nohead dashtype 2 linecolor 'gray'\n"
    foreach corner $corners {
        set parts {}
        dict for {window data} [dict get $windows $corner] {
            set rows {}
            set clock [dict get $data first]
            foreach code [dict get $data codes] {
                set strobed NaN
                if {$clock in [dict get $data strobes]} {
                    set strobed $code
                }
                lappend rows [list $clock $code $strobed]
                incr clock
            }
            set path [write_data wake_${corner}_$window $rows]
            set level [lindex $levels [expr {$window - 1}]]
            lappend parts "'$path' using 1:2 with steps linecolor $window title '$level V'" \
                    "'$path' using 1:3 with points linecolor $window pointtype 7 pointsize 0.6 notitle"
        }
        append script "set title 'wake, $corner'\nplot [join $parts {, }]\n"
    }
    append script "unset multiplot\nunset arrow\n"
    gnuplot datasheet_wake $script
}

# INPUTS
# Everything is read before anything is written, so a missing record leaves the old datasheet.
set label [dict get $options label]
set work [file join build datasheet]
file mkdir $work $out
set limits [dict get $options limits]

set citrine_values [read_values [file join $run citrine spec values.csv]]
set slice_values [read_values [file join $run slice spec values.csv]]
set citrine_specs [dict merge [read_limits [file join $limits citrine.limits.toml]] \
        [read_limits [file join $limits citrine.toml]]]
set slice_specs [dict merge [read_limits [file join $limits slice.limits.toml]] \
        [read_limits [file join $limits slice.toml]]]

set errors [dict create]
foreach mode {fast slow} {
    foreach corner $corners {
        dict set errors $mode $corner \
                [transition_errors [file join $run citrine spec ramp_$mode $corner \
                [expr {$mode eq "fast" ? "command.log" : "post.log"}]]]
    }
}

set wake_levels {0.525 0.925 1.275}
set windows [dict create]
foreach corner $corners {
    dict set windows $corner [wake_windows [file join $run citrine spec wake $corner post.log]]
}

set tables [dict create]
foreach corner $corners {
    dict set tables $corner [read_sweep [file join [dict get $options sweep] $corner.csv]]
}
if {[catch {exec [info nameofexecutable] [file join [file dirname [info script]] sweep.tcl] \
        -choose [dict get $options sweep] 2>@1} choice]} {
    codes::fail "the sweep's choice failed: $choice"
}
set choice_path [file join $work sweep_choice.log]
set channel [open $choice_path w]
puts $channel $choice
close $channel
set choice [read_figures $choice_path]

# The fast ramp is a command bench, which prints the model's figures beside the transistors'.
set agreement [dict create]
foreach corner $corners {
    set path [file join $run citrine spec ramp_fast $corner command.log]
    set figures [read_figures $path]
    foreach name {worst_error_lsb model_worst_error_lsb model_agreement_lsb} {
        dict set agreement $corner $name [figure_of $figures $name $path]
    }
}

set parameter_names {wake_tau_ns trip_fast_bottom_mv trip_fast_middle_mv trip_fast_top_mv
    trip_slow_bottom_mv trip_slow_middle_mv trip_slow_top_mv track_bottom_ns track_middle_ns
    track_top_ns aperture_ns decision_fast_ns decision_slow_ns regeneration_fast_ns
    regeneration_slow_ns}
set model [dict create]
foreach corner $corners {
    set path [file join $run citrine spec model $corner command.log]
    set figures [read_figures $path]
    foreach name [list sndr_db ideal_sndr_db {*}$parameter_names] {
        dict set model $corner $name [figure_of $figures $name $path]
    }
}
set model_worst [read_csv_table [file join [dict get $options records] model linearity_worst.csv]]
set model_sndr [read_csv_table [file join [dict get $options records] model sndr.csv]]

set path [file join $run citrine spec power tt run.log]
set power [read_figures $path]
foreach name {fast_mw slow_mw down_az_ua down_amp_ua ctrl_fast_mw ctrl_slow_mw ctrl_down_az_ua} {
    figure_of $power $name $path
}
set paths [glob -nocomplain [file join $run citrine spec flow * command.log]]
if {[llength $paths] != 1} {
    codes::fail "expected one flow log under [file join $run citrine spec flow], found [llength $paths]"
}
set flow_path [lindex $paths 0]
set flow [read_figures $flow_path]
foreach name {ctrl_power_fast_mw ctrl_power_slow_mw ctrl_leakage_ua setup_slack_slow_ns hold_slack_fast_ns} {
    figure_of $flow $name $flow_path
}

set noise [dict create]
foreach corner $corners {
    set path [file join [dict get $options noise] noise_$corner spec noise $corner run.log]
    set figures [read_figures $path]
    foreach name {density_nv amplifying_uv release_uv sampling_uv total_uv} {
        dict set noise $corner $name [figure_of $figures $name $path]
    }
}

# PLOTS
plot_sweeps $tables
plot_transitions $errors
plot_wake $windows $wake_levels

# DOCUMENT
set text {}
proc para {args} {
    global text
    append text [join $args " "] "\n\n"
}
proc heading {title {mark -}} {
    global text
    append text $title \n [string repeat $mark [string length $title]] "\n\n"
}
proc block {content} {
    global text
    append text $content "\n\n"
}

heading "citrine-flash datasheet" =
block ".. Generated by scripts/datasheet.tcl (make datasheet) from $label. Edit the script, not this file."

para "citrine-flash is a 4-bit flash ADC for the burst-mode receiver of a SKY130 passive-optical-network" \
        "chip. It converts 0.5 to 1.3 V (1 LSB = 50 mV) at 100 MS/s in fast mode and 25 MS/s in slow mode" \
        "from one 1.8 V supply (1.7 to 1.9 V, -20 to 85 C), and returns valid codes within eight sample clocks" \
        "of leaving power-down. Fifteen comparator slices compare the sampled input with the taps of a" \
        "res_high_po ladder. Each slice holds a CMOS transmission-gate sampler, three auto-zeroed inverter" \
        "stages coupled by MIM capacitors and released in staggered order, and a regenerative latch. Every" \
        "inverter has two legs, and leg B runs in fast mode only. A SystemVerilog controller clocked at four" \
        "times the sample rate makes every phase and encodes the thermometer code with bubble correction."

para "The figures come from $label unless a section names another run. The source column tells" \
        "whether a figure comes from the schematic (transistors in ngspice, with junction areas and the" \
        "loads extracted from the drawn slice), the extracted layout, the real-number model or the routed" \
        "controller. The corners are tt (1.8 V, 25 C), ss_cold (ss, 1.7 V, -20 C, high resistors and" \
        "capacitors) and ff_hot (ff, 1.9 V, 85 C, low resistors and capacitors)."

heading Interface
block [grid_table {pin direction use} {
    {VIN in "0.5 to 1.3 V, driven through 50 Ohm in the benches"}
    {"REFP, REFN" in "1.3 V and 0.5 V, 10 pF at each pin, source impedance 3.5 to 5.5 Ohm (the end segments are trimmed for 5 Ohm), 1.34 mA at tt"}
    {CLK in "400 MHz (fast) or 100 MHz (slow), four clocks a conversion"}
    {RST_N in "asynchronous reset of the controller, active low"}
    {PD in "1 puts the converter in power-down at once, with or without CLK. CLK must be stopped while PD is\
        high: with CLK running, the controller's flops draw current at every edge and the power-down\
        current is far over the specification's 2 uA"}
    {FAST in "1 selects 100 MS/s and leg B, read at each release from power-down"}
    {"CODE[3:0]" out "one code a sample clock, three sample clocks after its sampling instant"}
    {VALID out "one-period strobe with each code, first at the seventh sample clock after PD falls"}
    {"VDD, VSS" supply "1.7 to 1.9 V"}
}]
para "The reference impedance matters because the string is 600 Ohm and its end taps move by about" \
        "1.3 mV for each Ohm off the trimmed 5 Ohm. The string is opened at its REFN end in power-down," \
        "so the taps and their 4.4 pF each sit at REFP and discharge into REFN at each release (about" \
        "26 pC by hand). The first three codes after wake are therefore put out without a strobe."

heading "Converter rows"
block [row_table $citrine_specs $citrine_values $corners]
para "The ramps run at 0.2 LSB a conversion, so each transition error is printed as a bound, the" \
        "midpoint's distance from its ideal point plus half the gap. A stretch row is printed and gates nothing."

heading "Drawn comparator slice"
block [row_table $slice_specs $slice_values $corners]
block [figure_directive slice_layout.png "Comparator slice as drawn in Magic (268.9 by 30.0 um), signal flow left to right."]

heading "Transition errors"
block [figure_directive datasheet_transitions.png "Midpoint error of each transition, fast and slow mode, at each corner (schematic)."]
set rows {}
foreach mode {fast slow} {
    set row [list $mode]
    foreach corner $corners {
        lappend row [format %.3f [lindex [dict get $errors $mode $corner] 1]]
    }
    lappend rows $row
}
block [grid_table [list "worst bound (LSB)" {*}$corners] $rows]

heading Wake
block [figure_directive datasheet_wake.png "CODE at each sample clock after PD falls, DC inputs at three levels; dots mark the strobed codes (schematic, fast mode)."]
para "CODE follows the conversions from the fourth sample clock after PD falls. VALID first rises at" \
        "the seventh, because the taps and the amplifiers are still settling from power-down, so the three" \
        "codes before it can read any value. The dashed line is the specification's eighth sample clock."

heading Power
set rows [list \
    [list "fast, 100 MS/s" [format %.2f [dict get $power fast_mw]] [format %.3f [dict get $power ctrl_fast_mw]] \
        [format %.2f [dict get $flow ctrl_power_fast_mw]]] \
    [list "slow, 25 MS/s" [format %.2f [dict get $power slow_mw]] [format %.3f [dict get $power ctrl_slow_mw]] \
        [format %.2f [dict get $flow ctrl_power_slow_mw]]]]
block [grid_table {mode "whole converter (mW)" "controller in it (mW)" "routed controller, report_power (mW)"} $rows]
para [format "In power-down the converter draws %.3f uA when PD is asserted during auto-zero and %.3f uA\
        during amplification, %.4f uA of it in the controller, read 290 ns after PD with CLK stopped." \
        [dict get $power down_az_ua] [dict get $power down_amp_ua] [dict get $power ctrl_down_az_ua]]
para "The power rows run at tt and 1.8 V on the schematic, with the controller as its Yosys netlist in" \
        "kit cells at transistor level (make ctrl-netlist). That netlist has no wires and no clock tree," \
        "and its clock pins are charged by the receiver's clock gate, so they are not counted. The last" \
        "column is OpenROAD's report_power on the routed controller at the typical Liberty with its" \
        "default activity of 0.1 transitions a period at each input (flow bench), given as a cross-check." \
        "It counts the clock tree and the wires and assumes more activity, so it reads higher."

heading "Real-number model"
block [figure_directive model_spectrum.png "Spectrum of the model's near-Nyquist tone in fast mode at tt (model, make model)."]
para "The model (model/citrine_adc.sv) is the controller's RTL around a real-number ladder and fifteen" \
        "comparator slices. Its parameters come from block runs at the same corner in each bench that" \
        "runs it. The near-Nyquist tone is 31 cycles in 64 conversions, 0.39 V peak about 0.9 V."
set rows {}
foreach corner $corners {
    lappend rows [list $corner [format %.2f [dict get $model $corner sndr_db]] \
            [format %.2f [dict get $model $corner ideal_sndr_db]] \
            [format %.3f [dict get $agreement $corner worst_error_lsb]] \
            [format %.3f [dict get $agreement $corner model_worst_error_lsb]] \
            [format %.3f [dict get $agreement $corner model_agreement_lsb]]]
}
block [grid_table {corner "SNDR (dB)" "ideal codes (dB)" "worst error, transistors (LSB)" "worst error, model (LSB)" "agreement (LSB)"} $rows]
set rows {}
foreach name $parameter_names {
    set row [list $name]
    foreach corner $corners {
        lappend row [format %.4g [dict get $model $corner $name]]
    }
    lappend rows $row
}
block [grid_table [list parameter {*}$corners] $rows]
para "Trip points are given less their taps. The records below ran on the model from make model, with" \
        "the parameters of each corner's block runs: the worst transition error at 0.01 LSB a conversion," \
        "and the lowest and highest SNDR over tones from about 1 MHz (fast) or 0.3 MHz (slow) to near Nyquist."
set rows {}
foreach row $model_worst {
    set corner [dict get $row corner]
    set mode [dict get $row mode]
    set values [lmap tone $model_sndr {
        if {[dict get $tone corner] ne $corner || [dict get $tone mode] ne $mode} continue
        dict get $tone sndr_db
    }]
    if {[llength $values] == 0} {
        codes::fail "doc/model/sndr.csv has no tone for $corner, $mode mode"
    }
    lappend rows [list $corner $mode [format %.3f [dict get $row worst_error_lsb]] \
            [format %.2f [tcl::mathfunc::min {*}$values]] [format %.2f [tcl::mathfunc::max {*}$values]]]
}
block [grid_table {corner mode "worst transition error (LSB)" "lowest SNDR (dB)" "highest SNDR (dB)"} $rows]

heading Controller
para [format "The controller goes through the kit's stock OpenROAD flow on sky130hd at 400 MHz with a 5 %%\
        derate, timed after routing at ss_n40C_1v60 and ff_n40C_1v95, which bound the supply and\
        temperature range from outside. The flow rows are in the table above. D is taken at s1, two\
        periods after LAT rises, and the encoder has the four periods between two s0 edges, both as\
        multicycle paths. Its leakage on the routed design is %.4f uA at tt." [dict get $flow ctrl_leakage_ua]]

heading "Amplifier sizing"
block [figure_directive datasheet_sweep.png "A1 and Td of one amplifier stage against beta ratio m for three nMOS lengths at each corner (schematic, make sweep)."]
para [format "The sweep runs one stage with its drawn loads at the stage current of the cell at tt. The point of\
least spread of A1 and Td over the corners that keeps 0.15 V of switch overdrive and the chain's gain\
is m = %s, L = %s um (spread %.0f %% and %.0f %%). The cell uses m = %s, L = %s um (spread %.0f %% and\
%.0f %%), because the point of least spread has t1 = Td/Av of %.0f ps at ss_cold against %.0f ps, and\
a chain twice as slow does not amplify 2.5 mV to the latch within the fast slot." \
        [dict get $choice chosen_m] [dict get $choice chosen_l_um] \
        [dict get $choice chosen_spread_a1_pct] [dict get $choice chosen_spread_td_pct] \
        [dict get $choice present_m] [dict get $choice present_l_um] \
        [dict get $choice present_spread_a1_pct] [dict get $choice present_spread_td_pct] \
        [dict get $choice chosen_t1_ps_ss_cold] [dict get $choice present_t1_ps_ss_cold]]
set rows {}
foreach corner $corners {
    lappend rows [list $corner [format %.0f [dict get $choice present_t1_ps_$corner]] \
            [format %.2f [dict get $choice present_tpd_ns_$corner]] \
            [dict get $choice present_nopt_$corner] [format %.2f [dict get $choice present_tpd_nopt_ns_$corner]]]
}
block [grid_table {corner "t1 (ps)" "T_pd(3) (ns)" "N_opt" "T_pd(N_opt) (ns)"} $rows]
set slowest 0
foreach corner $corners {
    set ratio [expr {[dict get $choice present_tpd_ns_$corner] / [dict get $choice present_tpd_nopt_ns_$corner]}]
    set slowest [expr {max($slowest, $ratio)}]
}
para "T_pd(N) is eq. (3) of \"Optimization of Chopper Amplifiers for Speed and Gain\" (Section II) with" \
        [format "t1 = Td/Av. N = 3 is at most %.0f %% slower than the optimum N at any corner, on the" \
        [expr {100 * ($slowest - 1)}]] "broad minimum of eq. (3)."

heading "Noise"
set rows {}
foreach corner $corners {
    set row [list $corner]
    foreach name {density_nv amplifying_uv release_uv sampling_uv total_uv} {
        lappend row [format %.3g [dict get $noise $corner $name]]
    }
    lappend rows $row
}
block [grid_table {corner "density at 100 MHz (nV/rtHz)" "amplifying (uV)" "stage 1 release (uV)" "sampling (uV)" "total (uV rms)"} $rows]
para "These are estimates from the noise runs that make datasheet makes at each corner on the schematic" \
        "(signoff sim signoff/citrine.toml noise --corner C), not from the sign-off run. ngspice has no periodic noise analysis and its devices are silent in" \
        "transient, so benches/noise.sp freezes one slice in three states of the conversion and runs" \
        ".noise in each, all referred to the input. The amplifying term takes the spot density over a" \
        "200 MHz noise bandwidth, about one slot of integration. The release term is the whole noise of" \
        "stage 1's loop, which P1's fall holds on C1, divided by the tap's gain to G1. The sampling term is" \
        "the plate's noise as TRK falls. The sum is about 0.03 LSB rms, far under the transition budget."

heading "Open items"
set rows {}
foreach line [split [read_text [file join $limits pending]] \n] {
    if {[regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
        lappend rows [list $key $reason]
    }
}
if {[llength $rows] == 0} {
    para "The pending list is empty."
} else {
    para "These rows and parts are listed in signoff/pending and are not signed off:"
    foreach row $rows {
        append text "- ``[lindex $row 0]``: [lindex $row 1]\n"
    }
    append text \n
}

set channel [open [file join $out datasheet.rst] w]
puts -nonewline $channel $text
close $channel
puts "datasheet: [file join $out datasheet.rst]"
