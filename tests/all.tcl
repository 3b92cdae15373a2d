package require tcltest 2.5

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] citrine-tests-[pid]]
file mkdir $scratch
tcltest::configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch \
        -singleproc 1 {*}$argv
set failed [tcltest::runAllTests]
file delete -force $scratch
exit $failed
