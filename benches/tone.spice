* NEAR-NYQUIST TONE
* 31 cycles in 64 conversions, 0.39 V peak about mid-scale, coherent with the sample clock
.param tconv={4*tclk}
.param nconv=64
.param tstart={12*tconv}
.param tstop={tstart + (nconv + 5)*tconv}
.param ftone={31/(nconv*tconv)}
VIN vin_src 0 SIN(0.9 0.39 {ftone} {tstart})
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
wrdata tone.dat trk vin valid code0 code1 code2 code3
rusage time
.endc
