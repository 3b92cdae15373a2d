source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

set sweep [file join $cases sweep]
unset -nocomplain env(SIGNOFF_CORNER)

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CORNER TABLE

test sweep-1.1 {every point's figures are printed as read, signs kept} -body {
    lassign [run sweep.tcl -corner tt [file join $sweep sweep_a.dat]] status output
    list $status [figure $output v1_m12l35] [figure $output a1_m18l35] [figure $output av_m18l35] \
            [figure $output td_ns_m25l50] [figure $output overdrive_v_m18l35] \
            [figure $output current_ua_m25l50]
} -result {0 0.69549 50.958 5.6853 2.8245 -0.04 96.5}

test sweep-1.2 {the table is written as a CSV named after the corner} -setup {
    set folder [makeDirectory sweep_csv]
} -body {
    lassign [run sweep.tcl -corner ss_cold -csv $folder [file join $sweep sweep_a.dat]] status output
    list $status [read_text [file join $folder ss_cold.csv]]
} -cleanup {
    removeDirectory sweep_csv
} -result {0 {# scripts/sweep.tcl from benches/sweep.sp at ss_cold: L in um, V1 and overdrive in V, Td in ns, current in uA
m,L,V1,A1,Av,Td,overdrive,current
1.2,0.35,0.69549,49.446,6.9285,1.9204,0.25867,117.6
1.8,0.35,0.64787,50.958,5.6853,1.9192,-0.04,117.58
2.5,0.5,0.58611,69.307,2.755,2.8245,0.38091,96.5
}}

test sweep-1.3 {the file and the corner default to SIGNOFF_DIR and SIGNOFF_CORNER} -setup {
    set folder [makeDirectory sweep_default]
    file copy -force [file join $sweep sweep_a.dat] [file join $folder sweep.dat]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_CORNER) ff_hot
} -body {
    lassign [run sweep.tcl -csv $folder] status output
    list $status [figure $output td_ns_m12l35] [file exists [file join $folder ff_hot.csv]]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_CORNER)
    removeDirectory sweep_default
} -result {0 1.9204 1}

# TABLES THAT MUST FAIL

test sweep-2.1 {a garbled field fails} -body {
    lassign [run sweep.tcl -corner tt [file join $sweep sweep_garbled.dat]] status output
    list $status [string match {*is not a number*} $output] [figure $output v1_m12l35]
} -result {1 1 missing}

test sweep-2.2 {a missing column fails} -body {
    lassign [run sweep.tcl -corner tt [file join $sweep sweep_notd.dat]] status output
    list $status [string match {*no column 'Td'*} $output]
} -result {1 1}

test sweep-2.3 {a missed bandwidth measure (negative Td) fails} -body {
    lassign [run sweep.tcl -corner tt [file join $sweep sweep_missed.dat]] status output
    list $status [string match {*Td = -1.9192 is not positive*} $output]
} -result {1 1}

test sweep-2.4 {a missing file fails} -body {
    lassign [run sweep.tcl -corner tt [file join $sweep no_such.dat]] status output
    list $status [string match {*no data file*} $output]
} -result {1 1}

test sweep-2.5 {no corner fails} -body {
    lassign [run sweep.tcl [file join $sweep sweep_a.dat]] status output
    list $status [string match {*no corner given*} $output]
} -result {1 1}

# CHOICE OVER THE CORNERS

test sweep-3.1 {the point of least spread is chosen when it comes first} -body {
    lassign [run sweep.tcl -choose [file join $sweep choose_a] -m 1.8] status output
    list $status [figure $output points_kept] [figure $output chosen_m] [figure $output chosen_l_um] \
            [near [figure $output chosen_spread_a1_pct] 20.0] \
            [near [figure $output chosen_spread_td_pct] 50.0] \
            [near [figure $output chosen_overdrive_min_v] 0.2]
} -result {0 3 2 0.35 1 1 1}

test sweep-3.2 {the point of least spread is chosen when it comes last} -body {
    lassign [run sweep.tcl -choose [file join $sweep choose_b] -m 1.8] status output
    list $status [figure $output chosen_m] [near [figure $output chosen_spread_a1_pct] 20.0] \
            [near [figure $output chosen_spread_td_pct] 50.0]
} -result {0 2 1 1}

test sweep-3.3 {the present point is reported beside the choice} -body {
    lassign [run sweep.tcl -choose [file join $sweep choose_a] -m 1.8] status output
    list $status [figure $output present_m] [near [figure $output present_spread_a1_pct] 40.0] \
            [near [figure $output present_spread_td_pct] 66.6667 1e-4] \
            [near [figure $output present_overdrive_min_v] 0.18]
} -result {0 1.8 1 1 1}

test sweep-3.4 {a point short of switch overdrive at one corner is left out} -body {
    lassign [run sweep.tcl -choose [file join $sweep choose_overdrive] -m 1.8] status output
    list $status [figure $output points_kept] [figure $output chosen_m]
} -result {0 2 1.8}

test sweep-3.5 {a point short of chain gain at one corner is left out} -body {
    lassign [run sweep.tcl -choose [file join $sweep choose_gain] -m 1.8] status output
    list $status [figure $output points_kept] [figure $output chosen_m]
} -result {0 2 1.8}

test sweep-3.6 {of equal costs the larger m wins} -body {
    lassign [run sweep.tcl -choose [file join $sweep choose_tie] -m 1.8] status output
    list $status [figure $output chosen_m]
} -result {0 2.5}

test sweep-3.7 {T_pd follows eq. (3) with t1 = Td/Av} -body {
    lassign [run sweep.tcl -choose [file join $sweep choose_a] -m 1.8] status output
    list $status [near [figure $output chosen_t1_ps_fast] 150.0] \
            [near [figure $output chosen_tpd_ns_fast] 0.9] \
            [near [figure $output chosen_tpd_ns_slow] 1.5] \
            [figure $output chosen_nopt_fast] \
            [near [figure $output chosen_tpd_nopt_ns_fast] 0.800181 1e-5] \
            [near [figure $output chosen_chain_gain_slow] 1000.0]
} -result {0 1 1 1 5 1 1}

test sweep-3.8 {a larger range lowers A_t and T_pd} -body {
    lassign [run sweep.tcl -choose [file join $sweep choose_a] -m 1.8 -range 1.6] status output
    list $status [near [figure $output chosen_tpd_ns_fast] [expr {0.15 * pow(108.0, 1.0 / 3)}]]
} -result {0 1}

# CORNER TABLES THAT MUST FAIL

test sweep-4.1 {a garbled field fails} -body {
    lassign [run sweep.tcl -choose [file join $sweep choose_garbled] -m 1.8] status output
    list $status [string match {*'6O' is not a number*} $output] [figure $output chosen_m]
} -result {1 1 missing}

test sweep-4.2 {corners with different points fail} -body {
    lassign [run sweep.tcl -choose [file join $sweep choose_unlike] -m 1.8] status output
    list $status [string match {*does not hold the same points*} $output]
} -result {1 1}

test sweep-4.3 {a single corner fails} -body {
    lassign [run sweep.tcl -choose [file join $sweep choose_single] -m 1.8] status output
    list $status [string match {*at least two are needed*} $output]
} -result {1 1}

test sweep-4.4 {no point within the constraints fails} -body {
    lassign [run sweep.tcl -choose [file join $sweep choose_none] -m 1.8] status output
    list $status [string match {*no point keeps*} $output]
} -result {1 1}

test sweep-4.5 {columns in another order fail} -body {
    lassign [run sweep.tcl -choose [file join $sweep choose_header] -m 1.8] status output
    list $status [string match {*the header is*} $output]
} -result {1 1}

test sweep-4.6 {a present point outside the tables fails} -body {
    lassign [run sweep.tcl -choose [file join $sweep choose_a] -m 1.4] status output
    list $status [string match {*present point*} $output]
} -result {1 1}

test sweep-4.7 {a missing folder fails} -body {
    lassign [run sweep.tcl -choose [file join $sweep no_such_folder] -m 1.8] status output
    list $status [string match {*no folder*} $output]
} -result {1 1}

cleanupTests
