* SLOW RAMP
* 0.525 V to 1.275 V at one step a conversion. PD is released at 20 ns, and the first strobed
* conversion samples about 16 CLK periods later, 6 conversions in fast mode and 4.5 in slow mode
* from the start, so the ramp starts there.
.param tconv={4*tclk}
.param vstart=0.525 vstop=1.275
.param nconv={nint((vstop - vstart)/step)}
.param tstart={6*tconv}
.param tstop={tstart + (nconv + 4)*tconv}
VIN vin_src 0 PWL(0 {vstart} {tstart} {vstart} {tstart + nconv*tconv} {vstop})
VPD pd_src 0 PWL(0 {vdd} 20n {vdd} 20.05n 0)
VFAST fast_src 0 {fast*vdd}
VSLOW slow_src 0 {(1-fast)*vdd}
VCLKEN clken_src 0 {vdd}

.include benches/converter.spice

.tran {tclk/25} {tstop}

.control
set num_threads=1
save v(xcore.trkn) v(vin) v(valid) v(code0) v(code1) v(code2) v(code3)
run
let trk = v(xcore.trkn)
let vin = v(vin)
let valid = v(valid)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat trk vin valid code0 code1 code2 code3
rusage time
.endc
