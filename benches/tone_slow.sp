citrine-flash near-Nyquist tone, slow mode (25 MS/s)
.include cells/slice.spice
.include cells/slice_loaded.spice
.param tclk=10n fast=0
.include benches/tone.spice
.end
