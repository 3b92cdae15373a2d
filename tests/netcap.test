source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# Figures are printed to six digits.
proc near_ff {output name expected} {
    near [figure $output $name] $expected 1e-4
}

# HAND FIGURES
# Junctions at tt: area in um2 times cjs, plus perimeter in um times cjsws, in fF.
set o1_junction 2.883677                ;# nfet_01v8 drain: 2 x 1.35 + 5 x 0.0367354
set o2_junction 2.619446                ;# pfet_01v8 source: 3 x 0.7408 + 4 x 0.0992614
set x3_junction 2.678425                ;# nfet_01v8_lvt, both sides: 2 x (1 x 1.21 + 4 x 0.0323031)
set plate_junction 2.093872             ;# pfet_01v8_lvt drain: 2 x 0.7710937 + 6 x 0.0919474

# KNOWN NETLISTS

test netcap-1.1 {a node total holds its C elements and the junction of its one drain} -body {
    lassign [run netcap.tcl [file join $cases netcap_a.spice]] status output
    list $status [near_ff $output o1_wire_ff 25.7] [near_ff $output o1_junction_ff $o1_junction] \
            [near_ff $output o1_total_ff [expr {25.7 + $o1_junction}]]
} -result {0 1 1 1}

test netcap-1.2 {a source junction is taken from as and ps} -body {
    lassign [run netcap.tcl [file join $cases netcap_a.spice]] status output
    list $status [near_ff $output o2_junction_ff $o2_junction] \
            [near_ff $output o2_total_ff [expr {71.2 + $o2_junction}]]
} -result {0 1 1}

test netcap-1.3 {a drain and a source on one net both count} -body {
    lassign [run netcap.tcl [file join $cases netcap_a.spice]] status output
    list $status [near_ff $output x3_junction_ff $x3_junction] \
            [near_ff $output x3_total_ff [expr {3.8 + $x3_junction}]]
} -result {0 1 1}

test netcap-1.4 {the MIM capacitor on the plate adds nothing} -body {
    lassign [run netcap.tcl [file join $cases netcap_a.spice]] status output
    list $status [near_ff $output plate_wire_ff 49.0] [near_ff $output plate_junction_ff $plate_junction] \
            [near_ff $output plate_total_ff [expr {49.0 + $plate_junction}]]
} -result {0 1 1 1}

test netcap-1.5 {a coupling is counted on both of its nets} -body {
    lassign [run netcap.tcl [file join $cases netcap_a.spice]] status output
    list $status [near_ff $output o1_o2_coupling_ff 0.4] [near_ff $output o1_wire_ff 25.7] \
            [near_ff $output o2_wire_ff 71.2] [near_ff $output o2_x3_coupling_ff 0.2] \
            [near_ff $output x3_wire_ff 3.8]
} -result {0 1 1 1 1 1}

test netcap-1.6 {C elements between two nets add up in either order} -body {
    lassign [run netcap.tcl [file join $cases netcap_a.spice]] status output
    list $status [near_ff $output g2_o2_coupling_ff 0.6] [near_ff $output g3_ground_ff 13.0]
} -result {0 1 1}

test netcap-1.7 {a ground figure holds only the C elements to VSS} -body {
    lassign [run netcap.tcl [file join $cases netcap_a.spice]] status output
    list $status [near_ff $output g1_ground_ff 10.0] [near_ff $output g2_ground_ff 16.0] \
            [near_ff $output p3l_wire_ff 31.0]
} -result {0 1 1 1}

test netcap-1.8 {the worst latch coupling is found first on LAT and last on LATB} -body {
    lassign [run netcap.tcl [file join $cases netcap_a.spice]] status output
    list $status [near_ff $output lat_coupling_worst_ff 0.15] \
            [regexp -line {^lat_coupling_worst: REF$} $output] \
            [near_ff $output latb_coupling_worst_ff 0.25] [regexp -line {^latb_coupling_worst: SB$} $output]
} -result {0 1 1 1 1}

test netcap-1.9 {the worst latch coupling is found last on LAT and first on LATB} -body {
    lassign [run netcap.tcl [file join $cases netcap_b.spice]] status output
    list $status [near_ff $output lat_coupling_worst_ff 0.15] \
            [regexp -line {^lat_coupling_worst: SB$} $output] \
            [near_ff $output latb_coupling_worst_ff 0.25] [regexp -line {^latb_coupling_worst: REF$} $output]
} -result {0 1 1 1 1}

test netcap-1.10 {met and missed targets are listed and counted} -body {
    lassign [run netcap.tcl [file join $cases netcap_a.spice]] status output
    set missed [regexp -all -inline -line {^\S+ at most \S+: missed$} $output]
    list $status [regexp -line {^o1_total_ff at most 90: met$} $output] \
            [regexp -line {^plate_total_ff at most 50: missed$} $output] [llength $missed] \
            [regexp -all -line {^\S+ at most \S+: met$} $output] [figure $output targets_missed] \
            [lindex [split [string trim $output] \n] end]
} -result {0 1 1 6 15 6 {targets_missed = 6}}

# INPUTS THAT MUST FAIL

test netcap-2.1 {a missing netlist fails} -body {
    lassign [run netcap.tcl [file join $cases no_such_netlist.spice]] status output
    list $status [string match {*no netlist*} $output] [figure $output targets_missed]
} -result {1 1 missing}

test netcap-2.2 {a quiet net that is not in the netlist fails} -body {
    lassign [run netcap.tcl [file join $cases netcap_nonet.spice]] status output
    list $status [string match {*net SB (xlat_sb) is not in*} $output] [figure $output targets_missed]
} -result {1 1 missing}

test netcap-2.3 {a model without junction parameters fails} -body {
    lassign [run netcap.tcl [file join $cases netcap_model.spice]] status output
    list $status [string match {*sky130_fd_pr__nfet_03v3_nvt of X6 has no junction parameters*} $output] \
            [figure $output o1_total_ff]
} -result {1 1 missing}

test netcap-2.4 {a C value that is no number fails} -body {
    lassign [run netcap.tcl [file join $cases netcap_garbled_c.spice]] status output
    list $status [string match {*line 37: cannot read the value '1.2e-1.5' of C27*} $output] \
            [figure $output o1_wire_ff]
} -result {1 1 missing}

test netcap-2.5 {a MOS device line with three terminals fails} -body {
    lassign [run netcap.tcl [file join $cases netcap_garbled_device.spice]] status output
    list $status [string match {*line 37: X7 has 3 terminals*} $output] [figure $output o1_junction_ff]
} -result {1 1 missing}

test netcap-2.6 {a MOS device without ps fails} -body {
    lassign [run netcap.tcl [file join $cases netcap_no_ps.spice]] status output
    list $status [string match {*X8 has no ps*} $output] [figure $output o1_junction_ff]
} -result {1 1 missing}

test netcap-2.7 {no netlist given fails} -body {
    lassign [run netcap.tcl] status output
    list $status [string match {*usage: netcap.tcl NETLIST*} $output]
} -result {1 1}

cleanupTests
