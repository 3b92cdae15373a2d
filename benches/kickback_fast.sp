citrine-flash kickback at transitions 4 and 12, fast mode (100 MS/s)
.param slot=2.5n fast=1
.control
set tslot = 2.5e-9
.endc
.include benches/kickback.spice
.end
