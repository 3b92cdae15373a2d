citrine-flash power in fast mode, slow mode and power-down
.include cells/slice.spice
.include cells/slice_loaded.spice
.param tclk=2.5n fast=1

* SEQUENCE
* Fast mode from 20 ns; power-down entered in the middle of an auto-zero slot at 187.5 ns;
* slow clock and FAST low while down; slow mode from 520 ns; power-down entered in the middle
* of an amplification slot at 935 ns. The receiver stops CLK on the first edge after PD. PD and
* the clock enable have 500 ps edges, as in the wake bench.
* With only its REFN end opened, the string charges its taps to REFP with a time constant of
* 4 R C / pi^2, about 16 ns at tt with 4.4 pF a tap. Its current starts near 3 mA, so the down
* current is read from 290 ns after PD, eighteen time constants, where the string's tail is far
* under 1 nA.
VIN vin_src 0 0.9
VPD pd_src 0 PWL(0 {vdd} 20n {vdd} 20.5n 0 187.5n 0 188n {vdd}
+ 520n {vdd} 520.5n 0 935n 0 935.5n {vdd})
VCLKEN clken_src 0 PWL(0 {vdd} 189n {vdd} 189.5n 0 515n 0 515.5n {vdd} 941n {vdd} 941.5n 0)
VFAST fast_src 0 PWL(0 {vdd} 505n {vdd} 505.05n 0)
VSLOW slow_src 0 PWL(0 0 505n 0 505.05n {vdd})

.include benches/converter.spice

.tran 100p 1250n

.control
set num_threads=1
save v(vdd) v(refp_src) v(refn_src) i(vdd) i(vrefp) i(vrefn)
run

* POWER FROM EVERY SUPPLY AND REFERENCE
let p = -(v(vdd)*i(vdd) + v(refp_src)*i(vrefp) + v(refn_src)*i(vrefn))
let i_down = -(i(vdd) + i(vrefp))
meas tran p_fast avg p from=86.25n to=166.25n
meas tran p_slow avg p from=710n to=870n
meas tran i_down_az avg i_down from=480n to=500n
meas tran i_down_amp avg i_down from=1225n to=1245n

let analog_fast_mw = p_fast*1e3
let analog_slow_mw = p_slow*1e3
let analog_down_az_ua = i_down_az*1e6
let analog_down_amp_ua = i_down_amp*1e6
print analog_fast_mw analog_slow_mw analog_down_az_ua analog_down_amp_ua
rusage time
.endc
.end
