citrine-flash power in fast mode, slow mode and power-down
.param tclk=2.5n fast=1

* SEQUENCE
* Fast mode from 20 ns; power-down entered in the middle of an auto-zero slot at 187.5 ns;
* slow clock and FAST low while down; slow mode from 385 ns; power-down entered in the middle
* of an amplification slot at 800 ns. The receiver stops CLK on the first edge after PD. PD and
* the clock enable have 500 ps edges, as in the wake bench.
* With only its REFN end opened, the string charges its taps to REFP with a time constant of
* 4 R C / pi^2, about 16 ns at tt with 4.4 pF a tap. The down current is read from 140 ns after
* PD, nine of those, which was ten with the 2.95 pF first chosen.
VIN vin_src 0 0.9
VPD pd_src 0 PWL(0 {vdd} 20n {vdd} 20.5n 0 187.5n 0 188n {vdd}
+ 385n {vdd} 385.5n 0 800n 0 800.5n {vdd})
VCLKEN clken_src 0 PWL(0 {vdd} 189n {vdd} 189.5n 0 380n 0 380.5n {vdd} 806n {vdd} 806.5n 0)
VFAST fast_src 0 PWL(0 {vdd} 370n {vdd} 370.05n 0)
VSLOW slow_src 0 PWL(0 0 370n 0 370.05n {vdd})

.include benches/converter.spice

.tran 100p 980n

.control
set num_threads=1
save v(vdd) v(refp_src) v(refn_src) i(vdd) i(vrefp) i(vrefn)
run

* POWER FROM EVERY SUPPLY AND REFERENCE
let p = -(v(vdd)*i(vdd) + v(refp_src)*i(vrefp) + v(refn_src)*i(vrefn))
let i_down = -(i(vdd) + i(vrefp))
meas tran p_fast avg p from=86.25n to=166.25n
meas tran p_slow avg p from=575n to=735n
meas tran i_down_az avg i_down from=330n to=350n
meas tran i_down_amp avg i_down from=940n to=960n

let analog_fast_mw = p_fast*1e3
let analog_slow_mw = p_slow*1e3
let analog_down_az_ua = i_down_az*1e6
let analog_down_amp_ua = i_down_amp*1e6
print analog_fast_mw analog_slow_mw analog_down_az_ua analog_down_amp_ua
rusage time
.endc
.end
