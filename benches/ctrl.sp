citrine-flash controller in ngspice, fast then slow mode with a power-down pulse between

.include controller.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* TIMING
.param fast_period=2.5n slow_period=10n
.param fast_start=2n fast_pulses=82
.param pd_rise=210n fast_fall=220n pd_fall=230n
.param slow_start=240n slow_pulses=50
.param run_end={slow_start + slow_pulses * slow_period + 5n}
.csparam fast_period={fast_period}
.csparam slow_period={slow_period}
.csparam fast_start={fast_start}
.csparam slow_start={slow_start}
.csparam fast_pulses={fast_pulses}
.csparam slow_pulses={slow_pulses}
.csparam pd_rise={pd_rise}
.csparam pd_fall={pd_fall}
.csparam half_vdd={vdd / 2}
.csparam run_end={run_end}

* Edge n of a clock crosses vdd/2 at its start + 25 ps + n periods.
* Slot s of conversion c starts at edge 2 + 4c + s, after the two synchroniser edges.
.func fast_edge(n) {fast_start + 25p + n * fast_period}
.func slow_edge(n) {slow_start + 25p + n * slow_period}
.func fast_mid_s2(c) {fast_edge(4 * c + 4) + fast_period / 2}
.func slow_mid_s2(c) {slow_edge(4 * c + 4) + slow_period / 2}

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
vpd pd 0 pwl(0 0 {pd_rise} 0 {pd_rise + 50p} {vdd} {pd_fall} {vdd} {pd_fall + 50p} 0)
vfast fast 0 pwl(0 {vdd} {fast_fall} {vdd} {fast_fall + 50p} 0)

* CLOCK
* Two bursts in series, so that CLK is stopped low through the power-down pulse.
vclk_fast clk clk_mid pulse(0 {vdd} {fast_start} 50p 50p {fast_period / 2 - 50p} {fast_period} {fast_pulses})
vclk_slow clk_mid 0 pulse(0 {vdd} {slow_start} 50p 50p {slow_period / 2 - 50p} {slow_period} {slow_pulses})

* THERMOMETER INPUTS
* Each D bit moves in the middle of s2, two slots clear of its capture edge.
* Fast conversion c reads code c, and slow conversion c reads 15 - 2c down to 0.
vd1 d1 0 pwl(0 0 {fast_mid_s2(1)} 0 {fast_mid_s2(1) + 50p} {vdd} {slow_mid_s2(8)} {vdd} {slow_mid_s2(8) + 50p} 0)
vd2 d2 0 pwl(0 0 {fast_mid_s2(2)} 0 {fast_mid_s2(2) + 50p} {vdd} {slow_mid_s2(7)} {vdd} {slow_mid_s2(7) + 50p} 0)
vd3 d3 0 pwl(0 0 {fast_mid_s2(3)} 0 {fast_mid_s2(3) + 50p} {vdd} {slow_mid_s2(7)} {vdd} {slow_mid_s2(7) + 50p} 0)
vd4 d4 0 pwl(0 0 {fast_mid_s2(4)} 0 {fast_mid_s2(4) + 50p} {vdd} {slow_mid_s2(6)} {vdd} {slow_mid_s2(6) + 50p} 0)
vd5 d5 0 pwl(0 0 {fast_mid_s2(5)} 0 {fast_mid_s2(5) + 50p} {vdd} {slow_mid_s2(6)} {vdd} {slow_mid_s2(6) + 50p} 0)
vd6 d6 0 pwl(0 0 {fast_mid_s2(6)} 0 {fast_mid_s2(6) + 50p} {vdd} {slow_mid_s2(5)} {vdd} {slow_mid_s2(5) + 50p} 0)
vd7 d7 0 pwl(0 0 {fast_mid_s2(7)} 0 {fast_mid_s2(7) + 50p} {vdd} {slow_mid_s2(5)} {vdd} {slow_mid_s2(5) + 50p} 0)
vd8 d8 0 pwl(0 0 {fast_mid_s2(8)} 0 {fast_mid_s2(8) + 50p} {vdd} {slow_mid_s2(4)} {vdd} {slow_mid_s2(4) + 50p} 0)
vd9 d9 0 pwl(0 0 {fast_mid_s2(9)} 0 {fast_mid_s2(9) + 50p} {vdd} {slow_mid_s2(4)} {vdd} {slow_mid_s2(4) + 50p} 0)
vd10 d10 0 pwl(0 0 {fast_mid_s2(10)} 0 {fast_mid_s2(10) + 50p} {vdd} {slow_mid_s2(3)} {vdd} {slow_mid_s2(3) + 50p} 0)
vd11 d11 0 pwl(0 0 {fast_mid_s2(11)} 0 {fast_mid_s2(11) + 50p} {vdd} {slow_mid_s2(3)} {vdd} {slow_mid_s2(3) + 50p} 0)
vd12 d12 0 pwl(0 0 {fast_mid_s2(12)} 0 {fast_mid_s2(12) + 50p} {vdd} {slow_mid_s2(2)} {vdd} {slow_mid_s2(2) + 50p} 0)
vd13 d13 0 pwl(0 0 {fast_mid_s2(13)} 0 {fast_mid_s2(13) + 50p} {vdd} {slow_mid_s2(2)} {vdd} {slow_mid_s2(2) + 50p} 0)
vd14 d14 0 pwl(0 0 {fast_mid_s2(14)} 0 {fast_mid_s2(14) + 50p} {vdd} {slow_mid_s2(1)} {vdd} {slow_mid_s2(1) + 50p} 0)
vd15 d15 0 pwl(0 0 {fast_mid_s2(15)} 0 {fast_mid_s2(15) + 50p} {vdd} {slow_mid_s2(1)} {vdd} {slow_mid_s2(1) + 50p} 0)

* CONTROLLER
xcontroller clk rst_n pd fast d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ trk cmp p1 p2 p3 lat legb pdn code0 code1 code2 code3 valid controller

* PHASE BUFFERS AND WIRE LOADS
xtrk_buffer trk 0 0 vdd vdd trk_buf sky130_fd_sc_hd__buf_8
rtrk_wire trk_buf trk_load 200
ctrk_wire trk_load 0 300f
xcmp_buffer cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_8
rcmp_wire cmp_buf cmp_load 200
ccmp_wire cmp_load 0 300f
xp1_buffer p1 0 0 vdd vdd p1_buf sky130_fd_sc_hd__buf_8
rp1_wire p1_buf p1_load 200
cp1_wire p1_load 0 300f
xp2_buffer p2 0 0 vdd vdd p2_buf sky130_fd_sc_hd__buf_8
rp2_wire p2_buf p2_load 200
cp2_wire p2_load 0 300f
xp3_buffer p3 0 0 vdd vdd p3_buf sky130_fd_sc_hd__buf_8
rp3_wire p3_buf p3_load 200
cp3_wire p3_load 0 300f
xlat_buffer lat 0 0 vdd vdd lat_buf sky130_fd_sc_hd__buf_8
rlat_wire lat_buf lat_load 200
clat_wire lat_load 0 300f
xlegb_buffer legb 0 0 vdd vdd legb_buf sky130_fd_sc_hd__buf_8
rlegb_wire legb_buf legb_load 200
clegb_wire legb_load 0 300f
xpdn_buffer pdn 0 0 vdd vdd pdn_buf sky130_fd_sc_hd__buf_8
rpdn_wire pdn_buf pdn_load 200
cpdn_wire pdn_load 0 300f

.control
set num_threads=1
save v(clk) v(pd) v(trk_load) v(cmp_load) v(p1_load) v(p2_load) v(p3_load) v(lat_load) v(legb_load) v(pdn_load)
+ v(code0) v(code1) v(code2) v(code3) v(valid)
tran 50p $&run_end

* CLOCK TO BUFFERED PHASE
* Fast conversion 5 runs its slots from edge 22 to edge 25. Each window opens 0.5 ns before its edge.
let s0_window = fast_start + 25p + 22 * fast_period - 0.5n
let s1_window = s0_window + fast_period
let s2_window = s0_window + 2 * fast_period
let s3_window = s0_window + 3 * fast_period
let wake_window = fast_start + 25p + 2 * fast_period - 0.5n
let pd_window = pd_rise - 0.5n
meas tran trk_rise_delay trig v(clk) val=$&half_vdd td=$&s0_window rise=1 targ v(trk_load) val=$&half_vdd td=$&s0_window rise=1
meas tran trk_fall_delay trig v(clk) val=$&half_vdd td=$&s1_window rise=1 targ v(trk_load) val=$&half_vdd td=$&s1_window fall=1
meas tran p1_rise_delay trig v(clk) val=$&half_vdd td=$&s0_window rise=1 targ v(p1_load) val=$&half_vdd td=$&s0_window rise=1
meas tran p1_fall_delay trig v(clk) val=$&half_vdd td=$&s1_window rise=1 targ v(p1_load) val=$&half_vdd td=$&s1_window fall=1
meas tran p2_rise_delay trig v(clk) val=$&half_vdd td=$&s0_window rise=1 targ v(p2_load) val=$&half_vdd td=$&s0_window rise=1
meas tran p2_fall_delay trig v(clk) val=$&half_vdd td=$&s2_window rise=1 targ v(p2_load) val=$&half_vdd td=$&s2_window fall=1
meas tran p3_rise_delay trig v(clk) val=$&half_vdd td=$&s0_window rise=1 targ v(p3_load) val=$&half_vdd td=$&s0_window rise=1
meas tran p3_fall_delay trig v(clk) val=$&half_vdd td=$&s2_window rise=1 targ v(p3_load) val=$&half_vdd td=$&s2_window fall=1
meas tran cmp_rise_delay trig v(clk) val=$&half_vdd td=$&s2_window rise=1 targ v(cmp_load) val=$&half_vdd td=$&s2_window rise=1
meas tran cmp_fall_delay trig v(clk) val=$&half_vdd td=$&s0_window rise=1 targ v(cmp_load) val=$&half_vdd td=$&s0_window fall=1
meas tran lat_rise_delay trig v(clk) val=$&half_vdd td=$&s3_window rise=1 targ v(lat_load) val=$&half_vdd td=$&s3_window rise=1
meas tran lat_fall_delay trig v(clk) val=$&half_vdd td=$&s1_window rise=1 targ v(lat_load) val=$&half_vdd td=$&s1_window fall=1
meas tran pdn_rise_delay trig v(clk) val=$&half_vdd td=$&wake_window rise=1 targ v(pdn_load) val=$&half_vdd td=$&wake_window rise=1
meas tran pd_to_pdn_delay trig v(pd) val=$&half_vdd td=$&pd_window rise=1 targ v(pdn_load) val=$&half_vdd td=$&pd_window fall=1

* SAMPLED LEVELS
linearize v(trk_load) v(cmp_load) v(p1_load) v(p2_load) v(p3_load) v(lat_load) v(legb_load) v(pdn_load)
+ v(code0) v(code1) v(code2) v(code3) v(valid)
let step = time[1] - time[0]
let phase_errors = 0
let code_errors = 0

* SLOT CHECKS
* Every slot is sampled at 60 % and 95 % of its period. Slots 0 and 1 of a burst are still in power-down.
let burst = 0
while burst < 2
  if burst eq 0
    let start = fast_start
    let period = fast_period
    let slots = fast_pulses
    let legb_expected = 1
  else
    let start = slow_start
    let period = slow_period
    let slots = slow_pulses
    let legb_expected = 0
  end
  let code_expected = 0
  let slot = 0
  while slot < slots
    let awake = slot ge 2
    let s = (slot + 2) % 4
    let conversion = floor((slot - 2) / 4)
    let trk_expected = awake and (s eq 0)
    let p2_expected = not(awake) or (s le 1)
    let cmp_expected = awake and (s ge 2)
    let lat_expected = awake and ((s eq 3) or ((s eq 0) and (conversion gt 0)))
    let update = awake and (s eq 1) and (conversion ge 3)
    let strobe = update and (conversion ge 6)
    if update
      if burst eq 0
        let code_expected = conversion - 3
        if code_expected gt 15
          let code_expected = 15
        end
      else
        let code_expected = 15 - 2 * (conversion - 3)
        if code_expected lt 0
          let code_expected = 0
        end
      end
    end
    let sample = 0
    while sample < 2
      let at = start + 25p + (slot + 0.6 + 0.35 * sample) * period
      let index = floor(at / step + 0.5)
      let errors = (v(trk_load)[index] gt half_vdd) ne trk_expected
      let errors = errors + ((v(p1_load)[index] gt half_vdd) ne (not(awake) or trk_expected))
      let errors = errors + ((v(p2_load)[index] gt half_vdd) ne p2_expected)
      let errors = errors + ((v(p3_load)[index] gt half_vdd) ne p2_expected)
      let errors = errors + ((v(cmp_load)[index] gt half_vdd) ne cmp_expected)
      let errors = errors + ((v(lat_load)[index] gt half_vdd) ne lat_expected)
      let errors = errors + ((v(legb_load)[index] gt half_vdd) ne (awake and legb_expected))
      let errors = errors + ((v(pdn_load)[index] gt half_vdd) ne awake)
      let phase_errors = phase_errors + errors
      let code = (v(code0)[index] gt half_vdd) + 2 * (v(code1)[index] gt half_vdd) + 4 * (v(code2)[index] gt half_vdd) + 8 * (v(code3)[index] gt half_vdd)
      let code_errors = code_errors + (code ne code_expected) + ((v(valid)[index] gt half_vdd) ne strobe)
      let sample = sample + 1
    end
    let slot = slot + 1
  end
  let burst = burst + 1
end

* POWER-DOWN WITH CLK STOPPED
let sample = 0
while sample < 2
  let at = pd_rise + 3n + sample * (pd_fall - pd_rise - 5n)
  let index = floor(at / step + 0.5)
  let errors = (v(trk_load)[index] gt half_vdd) + (v(cmp_load)[index] gt half_vdd) + (v(lat_load)[index] gt half_vdd)
  let errors = errors + (v(legb_load)[index] gt half_vdd) + (v(pdn_load)[index] gt half_vdd)
  let errors = errors + (v(p1_load)[index] lt half_vdd) + (v(p2_load)[index] lt half_vdd) + (v(p3_load)[index] lt half_vdd)
  let phase_errors = phase_errors + errors
  let code = (v(code0)[index] gt half_vdd) + (v(code1)[index] gt half_vdd) + (v(code2)[index] gt half_vdd) + (v(code3)[index] gt half_vdd)
  let code_errors = code_errors + code + (v(valid)[index] gt half_vdd)
  let sample = sample + 1
end

echo "phase_errors = $&phase_errors"
echo "code_errors = $&code_errors"
.endc
.end
