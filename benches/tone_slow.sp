citrine-flash near-Nyquist tone, slow mode (25 MS/s)
.param tclk=10n fast=0
.include benches/tone.spice
.end
