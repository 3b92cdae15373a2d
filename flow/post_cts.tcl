# USEFUL SKEW
# The phase budget is the clock to output of one lone flop, and P1 to P3 also pass an inverter,
# because the feedback switches are closed in power-down and every flop clears to 0. The flops
# that drive phase ports take the clock from the root buffer's net, one tree level ahead of the
# others.
set block [ord::get_db_block]
set root [[[$block findBTerm CLK] getNet] getITerms]
if {[llength $root] != 1 || ![string match sky130_fd_sc_hd__clkbuf_* [[[$root getInst] getMaster] getName]]} {
    error "post_cts.tcl: CLK does not end at one root buffer"
}
set early [[[$root getInst] findITerm X] getNet]
set moved 0
foreach inst [$block getInsts] {
    foreach pattern {TRK$* CMP$* LAT$* PDN$* LEGB$* p1_open$* p2_open$* p3_open$*} {
        if {[string match $pattern [$inst getName]]} {
            set clock_pin [$inst findITerm CLK]
            $clock_pin disconnect
            $clock_pin connect $early
            incr moved
        }
    }
}
if {$moved != 8} {
    error "post_cts.tcl: found $moved of the eight phase flops"
}
estimate_parasitics -placement

# Port budgets now count from the tree's mean arrival, so the SDC is read again before repair.
set ::clock_tree_built 1
source $::env(CITRINE_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
