source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

set netlists [file join $cases ctrl_spice]
set hand_cells [file join $netlists cells.spice]
set counter_ports {CLK RST_N LOAD COUNT DONE EXTRA}

# Convert one netlist of tests/cases/ctrl_spice; returns status, output and the written subcircuit.
proc convert {name args} {
    set out [file join [temporaryDirectory] $name.spice]
    file delete -force $out
    lassign [run ctrl_spice.tcl -out $out {*}$args [file join $::netlists $name.v]] status output
    set text ""
    if {[file exists $out]} {
        set channel [open $out]
        set text [read $channel]
        close $channel
    }
    list $status $output $text
}

proc instance {text name} {
    if {![regexp -line "^X$name \[^\n\]*\$" $text line]} {
        return missing
    }
    return $line
}

# KNOWN NETLIST

test ctrl_spice-1.1 {cell pins follow the cell netlist, continued lines included, with the supplies} -body {
    lassign [convert counter -cells $hand_cells -ports $counter_ports] status output text
    list $status [instance $text _3_] [instance $text _4_]
} -result {0 {X_3_ _0_ VSS VSS VDD VDD _1_ sky130_fd_sc_hd__inv_1} {X_4_ CLK _1_ RST_N VSS VSS VDD VDD COUNT0 sky130_fd_sc_hd__dfrtp_1}}

test ctrl_spice-1.2 {ports come in the given order, vector bits from the lowest index} -body {
    lassign [convert counter -cells $hand_cells -ports $counter_ports] status output text
    regexp -line {^\.subckt .*$} $text header
    list $status $header [string match "*\n.ends counter\n" $text]
} -result {0 {.subckt counter CLK RST_N LOAD1 LOAD2 COUNT0 COUNT1 DONE EXTRA VDD VSS} 1}

test ctrl_spice-1.3 {without -ports the header order of the netlist is kept} -body {
    lassign [convert counter -cells $hand_cells -name other -supply VPWR -ground VGND] status output text
    regexp -line {^\.subckt .*$} $text header
    list $status $header
} -result {0 {.subckt other CLK RST_N LOAD1 LOAD2 COUNT0 COUNT1 DONE EXTRA VPWR VGND}}

test ctrl_spice-1.4 {a wire assigned to a port takes the port's name} -body {
    lassign [convert counter -cells $hand_cells -ports $counter_ports] status output text
    list $status [instance $text _2_] [instance $text _5_]
} -result {0 {X_2_ LOAD1 COUNT1 VSS VSS VDD VDD _0_ sky130_fd_sc_hd__nand2_1} {X_5_ CLK LOAD2 RST_N VSS VSS VDD VDD COUNT1 sky130_fd_sc_hd__dfrtp_1}}

test ctrl_spice-1.5 {escaped names become plain words, and a clash with a port in another case is renamed} -body {
    lassign [convert counter -cells $hand_cells -ports $counter_ports] status output text
    list $status [instance $text _9_] [instance $text _10_] [instance $text _7_]
} -result {0 {X_9_ _1_ VSS VSS VDD VDD state_bits_3_ sky130_fd_sc_hd__inv_1} {X_10_ state_bits_3_ VSS VSS VDD VDD count0_2 sky130_fd_sc_hd__inv_1} {X_7_ low count0_2 VSS VSS VDD VDD DONE sky130_fd_sc_hd__nand2_1}}

test ctrl_spice-1.6 {an open pin gets its own node and is listed} -body {
    lassign [convert counter -cells $hand_cells -ports $counter_ports] status output text
    list $status [instance $text _6_] [string match "*\n* unconnected: _6_ HI\n*" $text] \
            [string match {*counter.spice: 9 cells*} $output]
} -result {0 {X_6_ VSS VSS VDD VDD _6__HI low sky130_fd_sc_hd__conb_1} 1 1}

test ctrl_spice-1.7 {the kit's own cell netlist gives the flop its pin order} -body {
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    lassign [convert counter -cells $kit -ports $counter_ports] status output text
    list $status [instance $text _4_] [instance $text _6_]
} -result {0 {X_4_ CLK _1_ RST_N VSS VSS VDD VDD COUNT0 sky130_fd_sc_hd__dfrtp_1} {X_6_ VSS VSS VDD VDD _6__HI low sky130_fd_sc_hd__conb_1}}

# NETLISTS THAT MUST FAIL

test ctrl_spice-2.1 {a constant left in the netlist fails} -body {
    lassign [convert constant -cells $hand_cells -ports $counter_ports] status output text
    list $status [string match {*constant 1'h1 is left in the netlist*} $output] $text
} -result {1 1 {}}

test ctrl_spice-2.2 {two ports joined by an assign fail} -body {
    lassign [convert port_assign -cells $hand_cells -ports $counter_ports] status output text
    list $status [string match {*ports EXTRA and DONE are joined by an assign*} $output] $text
} -result {1 1 {}}

test ctrl_spice-2.3 {a cell missing from the cell netlist fails} -body {
    lassign [convert unknown_cell -cells $hand_cells -ports $counter_ports] status output text
    list $status [string match {*cell sky130_fd_sc_hd__inv_9 of _3_ is not in the cell netlist*} $output] $text
} -result {1 1 {}}

test ctrl_spice-2.4 {a pin that the cell lacks fails} -body {
    lassign [convert unknown_pin -cells $hand_cells -ports $counter_ports] status output text
    list $status [string match {*sky130_fd_sc_hd__inv_1 has no pin Z (instance _3_)*} $output] $text
} -result {1 1 {}}

test ctrl_spice-2.5 {a power pin connected in the netlist fails} -body {
    lassign [convert power_pin -cells $hand_cells -ports $counter_ports] status output text
    list $status [string match {*power pin VPWR of _5_ is connected*} $output] $text
} -result {1 1 {}}

test ctrl_spice-2.6 {a concatenation on a pin fails} -body {
    lassign [convert concatenation -cells $hand_cells -ports $counter_ports] status output text
    list $status [string match {*a concatenation is not supported*} $output] $text
} -result {1 1 {}}

test ctrl_spice-2.7 {a missing comma between pins fails} -body {
    lassign [convert garbled -cells $hand_cells -ports $counter_ports] status output text
    list $status [string match {*expected ',' or ')' after pin A of _3_*} $output] $text
} -result {1 1 {}}

test ctrl_spice-2.8 {a bit outside its vector fails} -body {
    lassign [convert out_of_range -cells $hand_cells -ports $counter_ports] status output text
    list $status [string match {*LOAD\[3\] lies outside the declared range of LOAD*} $output] $text
} -result {1 1 {}}

test ctrl_spice-2.9 {a port left out of -ports fails, as does one that is not there} -body {
    lassign [convert counter -cells $hand_cells -ports {CLK RST_N LOAD COUNT DONE}] status output text
    lassign [convert counter -cells $hand_cells -ports [list {*}$counter_ports VALID]] status2 output2 text2
    list $status [string match {*port EXTRA of counter is missing from -ports*} $output] $text \
            $status2 [string match {*port VALID is not a port of counter*} $output2] $text2
} -result {1 1 {} 1 1 {}}

test ctrl_spice-2.10 {a cell netlist without subcircuits fails, as does a missing one} -body {
    lassign [convert counter -cells [file join $netlists counter.v]] status output text
    lassign [convert counter -cells [file join $netlists nokit.spice]] status2 output2 text2
    list $status [string match {*no subcircuit in the cell netlist*} $output] $text \
            $status2 [string match {*cannot read the cell netlist*nokit.spice*} $output2] $text2
} -result {1 1 {} 1 1 {}}

test ctrl_spice-2.11 {no cell netlist given fails} -body {
    lassign [convert counter] status output text
    list $status [string match {*usage: ctrl_spice.tcl*} $output] $text
} -result {1 1 {}}

cleanupTests
