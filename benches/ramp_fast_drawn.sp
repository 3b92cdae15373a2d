citrine-flash ramp, fast mode (100 MS/s), 0.2 LSB a conversion, fifteen extracted slices
.include cells/slice.spice
.include cells/slice_drawn.spice
.param tclk=2.5n fast=1 step=10m
.include benches/ramp.spice
.end
