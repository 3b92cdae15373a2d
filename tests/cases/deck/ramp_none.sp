ramp deck without a step
.param tclk=2.5n fast=1
.end
