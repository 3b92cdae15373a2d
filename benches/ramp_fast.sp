citrine-flash ramp, fast mode (100 MS/s)
.param tclk=2.5n fast=1
.include benches/ramp.spice
.end
