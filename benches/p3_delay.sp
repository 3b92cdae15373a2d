p3_delay: P3L's fall after P2's and its rise after P2's, fast mode, VIN 50 mV above VREF
.param slot=2.5n fast=1
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/slice.spice
.include benches/p3_delay.spice
XDUT vin vref trkn trkp cmp p1 p2 p3 lat legb pdn d vdd 0 slice
.end
