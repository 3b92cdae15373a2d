citrine-flash ramp, fast mode (100 MS/s), 0.2 LSB a conversion
.include cells/slice.spice
.include cells/slice_loaded.spice
.param tclk=2.5n fast=1 step=10m
.include benches/ramp.spice
.end
