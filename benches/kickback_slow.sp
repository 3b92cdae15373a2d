citrine-flash kickback at transitions 4 and 12, slow mode (25 MS/s)
.include cells/slice.spice
.include cells/slice_loaded.spice
.param slot=10n fast=0
.control
set tslot = 10e-9
* window from 16 mV below the tap, 0.5 mV a conversion
set window = 16e-3
set step = 0.5e-3
set nconv = 54
.endc
.include benches/kickback.spice
.end
