* CONVERTER WITHOUT ITS CONTROLLER
* The including deck drives vin_src, pd_src, fast_src, slow_src (clock select) and clken_src, and
* places the controller between clk, rst_n, pd, fast, d1 to d15 and the phase and code nets.

.include cells/adc_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* The receiver's clock cells have their own supply, so the converter's power is measured alone.
VDD vdd 0 {vdd}
VDDRX vdd_rx 0 {vdd}

* REFERENCES
* the receiver's reference, 5 Ohm each, 10 pF of decoupling at the pins
VREFP refp_src 0 1.3
RREFP refp_src refp 5
CREFP refp 0 10p
VREFN refn_src 0 0.5
RREFN refn_src refn 5
CREFN refn 0 10p

* INPUT
RIN vin_src vin 50

* CLOCK
* The receiver's clock, 400 MHz or 100 MHz, reaches the pin through a kit mux and clock gate, so
* it stops and starts glitch-free around power-down. The sources are sines, which the kit cells
* square into real edges: a pulse source costs a quarter more timepoints in its breakpoints.
VCLKF clkf_src 0 SIN({vdd/2} {vdd/2} 400meg 0 0 -90)
VCLKS clks_src 0 SIN({vdd/2} {vdd/2} 100meg 0 0 -90)
RCLKF clkf_src clkf 50
RCLKS clks_src clks 50
RSLOW slow_src slow 50
RCLKEN clken_src clken 50
XCLKMUX clkf clks slow 0 0 vdd_rx vdd_rx clkm sky130_fd_sc_hd__mux2_1
XCLKGATE clkm clken 0 0 vdd_rx vdd_rx clk sky130_fd_sc_hd__dlclkp_1

* The controller's clock pin and its wire, estimated. With only the clock gate's own diffusion on
* CLK, one long time step across an edge left CLK dipping back under vdd/2, and the co-simulated
* controller took two edges there.
CCLK clk 0 10f

* CONTROL
VRST rst_src 0 PWL(0 0 2n 0 2.05n {vdd})
RRST rst_src rst_n 50
RPD pd_src pd 50
RFAST fast_src fast 50

XCORE vin refp refn trk cmp p1 p2 p3 lat legb pdn d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vdd 0 adc_core
