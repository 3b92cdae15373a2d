latch_offset: X3 - REF at which D flips, amplifier held in auto-zero, stage 3's output forced, drawn slice
.param slot=2.5n fast=1
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/slice.spice
.include benches/latch_offset.spice
XDUT vin vref trkn trkp cmp p1 p2 p3 lat legb pdn d vdd 0 slice
.end
