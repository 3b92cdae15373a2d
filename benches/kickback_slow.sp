citrine-flash kickback at transitions 4 and 12, slow mode (25 MS/s)
.param slot=10n fast=0
.control
set tslot = 10e-9
.endc
.include benches/kickback.spice
.end
