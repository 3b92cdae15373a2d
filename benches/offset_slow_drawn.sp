offset: trip point of one slice by bisection, slow mode, VREF = 0.9 V, drawn slice
.param slot=10n fast=0
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/slice.spice
.include benches/offset.spice
XDUT vin vref trkn trkp cmp p1 p2 p3 lat legb pdn d vdd 0 slice
.end
