citrine-flash ramp, slow mode (25 MS/s)
.param tclk=10n fast=0
.include benches/ramp.spice
.end
