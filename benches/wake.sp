citrine-flash wake from power-down, fast mode, three DC inputs
.include cells/slice.spice
.include cells/slice_loaded.spice
.param tclk=2.5n fast=1
.param tconv={4*tclk}
.param twin={25*tconv}
.param trun={12*tconv}
.param tstop={2*twin+3*tconv+trun}

* INPUT AND POWER-DOWN
* Each window: the input settles in power-down, the receiver starts CLK, releases PD after two
* clocks, and stops CLK one clock after it raises PD again. PD stays high for 130 ns between
* windows, eight of the open string's time constants at tt (16 ns with 4.4 pF a tap) and six and a
* half at ss_cold (about 20 ns), so each release starts with the taps within about 1 mV of REFP, as
* after a long power-down. PD and the clock enable have 500 ps
* edges: with 50 ps edges ngspice sometimes rejected the step that had already passed PD's rise
* to Icarus, which then stopped the run with a time reversal.
VIN vin_src 0 PWL(0 0.525 {twin-2*tconv} 0.525 {twin-2*tconv+1n} 0.925
+ {2*twin-2*tconv} 0.925 {2*twin-2*tconv+1n} 1.275)
VPD pd_src 0 PWL(0 {vdd}
+ {3*tconv} {vdd} {3*tconv+500p} 0 {3*tconv+trun} 0 {3*tconv+trun+500p} {vdd}
+ {twin+3*tconv} {vdd} {twin+3*tconv+500p} 0 {twin+3*tconv+trun} 0 {twin+3*tconv+trun+500p} {vdd}
+ {2*twin+3*tconv} {vdd} {2*twin+3*tconv+500p} 0)
VCLKEN clken_src 0 PWL(0 0
+ {3*tconv-2*tclk} 0 {3*tconv-2*tclk+500p} {vdd} {3*tconv+trun+tclk} {vdd} {3*tconv+trun+tclk+500p} 0
+ {twin+3*tconv-2*tclk} 0 {twin+3*tconv-2*tclk+500p} {vdd} {twin+3*tconv+trun+tclk} {vdd} {twin+3*tconv+trun+tclk+500p} 0
+ {2*twin+3*tconv-2*tclk} 0 {2*twin+3*tconv-2*tclk+500p} {vdd})
VFAST fast_src 0 {fast*vdd}
VSLOW slow_src 0 {(1-fast)*vdd}

.include benches/converter.spice

.tran {tclk/25} {tstop}

.control
set num_threads=1
save v(pd) v(clk) v(valid) v(code0) v(code1) v(code2) v(code3)
run
let pd = v(pd)
let clk = v(clk)
let valid = v(valid)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
set wr_singlescale
set wr_vecnames
wrdata wake.dat pd clk valid code0 code1 code2 code3
rusage time
.endc
.end
