ramp deck whose only step-like name is tstep
.param tclk=2.5n tstep=1n
.end
