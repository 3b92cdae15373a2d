citrine-flash power in fast mode, slow mode and power-down, controller as kit cells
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

.include benches/converter_analog.spice
.include $ROOT/build/ctrl/citrine_ctrl.spice

* CONTROLLER
* The synthesised netlist (make ctrl-netlist) in kit cells at transistor level, with no wire or
* clock tree. Its own source shares the converter's supply, so that its part can be read apart.
VDDCTRL vdd_ctrl 0 {vdd}
XCTRL clk rst_n pd fast d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ trk cmp p1 p2 p3 lat legb pdn code0 code1 code2 code3 valid vdd_ctrl 0 citrine_ctrl

.tran 100p 1250n

.control
set num_threads=1
save v(vdd) v(vdd_ctrl) v(refp_src) v(refn_src) v(valid) i(vdd) i(vddctrl) i(vrefp) i(vrefn)
run

* POWER FROM EVERY SUPPLY AND REFERENCE
let p_analog = -(v(vdd)*i(vdd) + v(refp_src)*i(vrefp) + v(refn_src)*i(vrefn))
let p_ctrl = -v(vdd_ctrl)*i(vddctrl)
let p = p_analog + p_ctrl
let i_analog_down = -(i(vdd) + i(vrefp))
let i_ctrl_down = -i(vddctrl)
let i_down = i_analog_down + i_ctrl_down
meas tran p_fast avg p from=86.25n to=166.25n
meas tran p_slow avg p from=710n to=870n
meas tran p_ctrl_fast avg p_ctrl from=86.25n to=166.25n
meas tran p_ctrl_slow avg p_ctrl from=710n to=870n
meas tran i_down_az avg i_down from=480n to=500n
meas tran i_down_amp avg i_down from=1225n to=1245n
meas tran i_ctrl_down_az avg i_ctrl_down from=480n to=500n
meas tran i_ctrl_down_amp avg i_ctrl_down from=1225n to=1245n

* The first strobe in each window shows that the controller runs. A window without one fails its
* measure, and the print below then stops the run.
meas tran strobe_fast when v(valid)=0.9 rise=1 from=86.25n to=166.25n
meas tran strobe_slow when v(valid)=0.9 rise=1 from=710n to=870n
let strobe_fast_ns = strobe_fast*1e9
let strobe_slow_ns = strobe_slow*1e9

* The down row takes the larger of the two entries
let fast_mw = p_fast*1e3
let slow_mw = p_slow*1e3
let down_az_ua = i_down_az*1e6
let down_amp_ua = i_down_amp*1e6
let down_ua = down_az_ua
if down_amp_ua gt down_az_ua
  let down_ua = down_amp_ua
end
let ctrl_fast_mw = p_ctrl_fast*1e3
let ctrl_slow_mw = p_ctrl_slow*1e3
let ctrl_down_az_ua = i_ctrl_down_az*1e6
let ctrl_down_amp_ua = i_ctrl_down_amp*1e6
print fast_mw slow_mw down_ua down_az_ua down_amp_ua
print ctrl_fast_mw ctrl_slow_mw ctrl_down_az_ua ctrl_down_amp_ua
print strobe_fast_ns strobe_slow_ns
rusage time
.endc
.end
