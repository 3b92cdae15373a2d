set results $::env(CITRINE_RESULTS)
set reports $::env(CITRINE_REPORTS)
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners {slow fast typical}

proc save {name command} {
    sta::redirect_file_begin [file join $::reports $name]
    set failed [catch {uplevel #0 $command} message]
    sta::redirect_file_end
    if {$failed} { error "$name: $message" }
}

# ROUTED DESIGN
# The typical corner serves the power reports alone.
define_corners {*}$corners
read_liberty -corner slow [file join $liberty sky130_fd_sc_hd__ss_n40C_1v60.lib]
read_liberty -corner fast [file join $liberty sky130_fd_sc_hd__ff_n40C_1v95.lib]
read_liberty -corner typical [file join $liberty sky130_fd_sc_hd__tt_025C_1v80.lib]
read_db [file join $results 6_final.odb]

# The SDC's loads are timed only after the parasitics are read again.
foreach corner $corners { read_spef -corner $corner [file join $results 6_final.spef] }
set ::clock_tree_built 1
read_sdc [file join $::env(CITRINE_ROOT) flow constraint.sdc]
foreach corner $corners { read_spef -corner $corner [file join $results 6_final.spef] }

# SLACK
foreach corner {slow fast} {
    save setup_$corner.rpt "report_checks -path_delay max -scenes $corner -format slack_only -digits 4"
    save hold_$corner.rpt "report_checks -path_delay min -scenes $corner -format slack_only -digits 4"
    save paths_$corner.rpt "report_checks -path_delay min_max -scenes $corner -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3"
}
save checks.rpt {report_check_types -max_slew -max_capacitance -max_fanout -violators}

# SIZE
set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
set channel [open [file join $reports design.rpt] w]
puts $channel "core [expr {double([$core dx]) / $micron}] by [expr {double([$core dy]) / $micron}] um"
close $channel
save cells.rpt {report_cell_usage}

# POWER
# No activity is annotated, so OpenSTA's defaults hold: the clock toggles twice a period, every
# other input makes 0.1 transitions a period and is high half the time, and the cells' functions
# carry that inward. The input default is set again at 10 ns, because the inputs keep the period
# they were first timed at.
save power_fast.rpt {report_power -scene typical -digits 6}
create_clock -name clk -period 10 [get_ports CLK]
set_power_activity -input -activity 0.1 -duty 0.5
save power_slow.rpt {report_power -scene typical -digits 6}
