offset: trip point of one slice by bisection, fast mode, VREF = 0.9 V, schematic slice with the drawn slice's loads
.param slot=2.5n fast=1
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/slice.spice
.include cells/slice_loaded.spice
.include benches/offset.spice
XDUT vin vref trkn trkp cmp p1 p2 p3 lat legb pdn d vdd 0 slice_loaded
.end
