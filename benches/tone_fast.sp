citrine-flash near-Nyquist tone, fast mode (100 MS/s)
.include cells/slice.spice
.include cells/slice_loaded.spice
.param tclk=2.5n fast=1
.include benches/tone.spice
.end
