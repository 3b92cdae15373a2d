deck flattening case
.include inner/part.spice
.include "deck/shared.spice"
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/module.vvp"]
.end
