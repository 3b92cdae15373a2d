source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# Write a mismatch run folder with one run.log a sample.
proc sample_folder {name values} {
    set folder [makeDirectory $name]
    set number 0
    foreach value $values {
        incr number
        set run [file join $folder tt_sample_$number]
        file mkdir $run
        set handle [open [file join $run run.log] w]
        puts $handle "Circuit: offset\n"
        if {$value ne "none"} {
            puts $handle "offset_mv = $value"
        }
        puts $handle "dmid = 0.9"
        close $handle
    }
    return $folder
}

# KNOWN SETS

test samples-1.1 {mean and sigma with n - 1} -setup {
    set folder [sample_folder samples_a {1.0 -1.0 2.0 -2.0}]
} -body {
    lassign [run samples.tcl -figure offset_mv -count 4 $folder] status output
    list $status [figure $output samples] [figure $output mean] \
            [near [figure $output sigma] [expr {sqrt(10.0 / 3.0)}] 1e-5]
} -cleanup {
    removeDirectory samples_a
} -result {0 4 0 1}

test samples-1.2 {samples are listed in number order past nine} -setup {
    set folder [sample_folder samples_b {1 2 3 4 5 6 7 8 9 10 11}]
} -body {
    lassign [run samples.tcl -figure offset_mv $folder] status output
    list $status [lindex [regexp -all -inline -line {^sample \d+} $output] end] [figure $output mean]
} -cleanup {
    removeDirectory samples_b
} -result {0 {sample 11} 6}

# INPUTS THAT MUST FAIL

test samples-2.1 {a sample without the figure fails} -setup {
    set folder [sample_folder samples_c {0.5 none 0.7}]
} -body {
    lindex [run samples.tcl -figure offset_mv $folder] 0
} -cleanup {
    removeDirectory samples_c
} -result 1

test samples-2.2 {a count that differs fails} -setup {
    set folder [sample_folder samples_d {0.5 0.6 0.7}]
} -body {
    lindex [run samples.tcl -figure offset_mv -count 30 $folder] 0
} -cleanup {
    removeDirectory samples_d
} -result 1

test samples-2.3 {a value that is no number fails} -setup {
    set folder [sample_folder samples_e {0.5 nan(x) 0.7}]
} -body {
    lindex [run samples.tcl -figure offset_mv $folder] 0
} -cleanup {
    removeDirectory samples_e
} -result 1

test samples-2.4 {a folder with no samples fails} -setup {
    set folder [makeDirectory samples_f]
} -body {
    lindex [run samples.tcl -figure offset_mv $folder] 0
} -cleanup {
    removeDirectory samples_f
} -result 1

test samples-2.5 {one sample gives no sigma} -setup {
    set folder [sample_folder samples_g {0.5}]
} -body {
    lindex [run samples.tcl -figure offset_mv $folder] 0
} -cleanup {
    removeDirectory samples_g
} -result 1

cleanupTests
