citrine-flash ramp, slow mode (25 MS/s), 0.2 LSB a conversion
.include cells/slice.spice
.include cells/slice_loaded.spice
.param tclk=10n fast=0 step=10m
.include benches/ramp.spice
.end
