sampler_step: plate step at the fall of TRK, VIN stepped 0.55 to 1.25 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_pin 0 1.3
VREFN refn_pin 0 0.5
RREFP refp_pin refp 5
RREFN refn_pin refn 5
CREFP refp 0 10p
CREFN refn 0 10p

* TAPS
R16 refp tap15 37.5
R15 tap15 tap14 37.5
R14 tap14 tap13 37.5
R13 tap13 tap12 37.5
R12 tap12 tap11 37.5
R11 tap11 tap10 37.5
R10 tap10 tap9 37.5
R9 tap9 tap8 37.5
R8 tap8 tap7 37.5
R7 tap7 tap6 37.5
R6 tap6 tap5 37.5
R5 tap5 tap4 37.5
R4 tap4 tap3 37.5
R3 tap3 tap2 37.5
R2 tap2 tap1 37.5
R1 tap1 refn 37.5

* INPUT
* One conversion a level, 10 ns apart, each level set during the amplify slots of the previous conversion.
VIN vin_src 0 pwl(0 0.55 17n 0.55 17.05n 0.65 27n 0.65 27.05n 0.75 37n 0.75 37.05n 0.85 47n 0.85 47.05n 0.95
+ 57n 0.95 57.05n 1.05 67n 1.05 67.05n 1.15 77n 1.15 77.05n 1.25)
RVIN vin_src vin 50
RWVIN vin vin_arr 4
CWVIN vin_arr 0 20f

* PHASES
VTRK trk_src 0 pulse(0 {vdd} 0 50p 50p 2.45n 10n)
VCMP cmp_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
XBTRK trk_src 0 0 vdd vdd trk_buf sky130_fd_sc_hd__buf_8
XBCMP cmp_src 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_8
RWTRK trk_buf trk_arr 55
CWTRK trk_arr 0 12f
RWCMP cmp_buf cmp_arr 55
CWCMP cmp_arr 0 12f

* GATE DRIVER
XDRV vin_arr trk_arr cmp_arr trkn trkp vdd 0 trk_driver
CWTRKN trkn 0 100f
CWTRKP trkp 0 100f

* SAMPLERS
* Each plate drives C1 into a self-biased inverter, which holds the far plate as the auto-zeroed first stage does.
.subckt plate_load OUT VDD VSS
XC1 OUT GATE sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
CBOT OUT VSS 15f
CWIRE OUT VSS 5f
XN GATE GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XP GATE GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends plate_load
XS1 vin_arr tap1 out1 trkn trkp cmp_arr vdd 0 sampler
XS2 vin_arr tap2 out2 trkn trkp cmp_arr vdd 0 sampler
XS3 vin_arr tap3 out3 trkn trkp cmp_arr vdd 0 sampler
XS4 vin_arr tap4 out4 trkn trkp cmp_arr vdd 0 sampler
XS5 vin_arr tap5 out5 trkn trkp cmp_arr vdd 0 sampler
XS6 vin_arr tap6 out6 trkn trkp cmp_arr vdd 0 sampler
XS7 vin_arr tap7 out7 trkn trkp cmp_arr vdd 0 sampler
XS8 vin_arr tap8 out8 trkn trkp cmp_arr vdd 0 sampler
XS9 vin_arr tap9 out9 trkn trkp cmp_arr vdd 0 sampler
XS10 vin_arr tap10 out10 trkn trkp cmp_arr vdd 0 sampler
XS11 vin_arr tap11 out11 trkn trkp cmp_arr vdd 0 sampler
XS12 vin_arr tap12 out12 trkn trkp cmp_arr vdd 0 sampler
XS13 vin_arr tap13 out13 trkn trkp cmp_arr vdd 0 sampler
XS14 vin_arr tap14 out14 trkn trkp cmp_arr vdd 0 sampler
XS15 vin_arr tap15 out15 trkn trkp cmp_arr vdd 0 sampler
XL1 out1 vdd 0 plate_load
XL2 out2 vdd 0 plate_load
XL3 out3 vdd 0 plate_load
XL4 out4 vdd 0 plate_load
XL5 out5 vdd 0 plate_load
XL6 out6 vdd 0 plate_load
XL7 out7 vdd 0 plate_load
XL8 out8 vdd 0 plate_load
XL9 out9 vdd 0 plate_load
XL10 out10 vdd 0 plate_load
XL11 out11 vdd 0 plate_load
XL12 out12 vdd 0 plate_load
XL13 out13 vdd 0 plate_load
XL14 out14 vdd 0 plate_load
XL15 out15 vdd 0 plate_load

.control
set num_threads=1
save v(vdd) v(cmp_arr) v(trkn) v(trkp) v(vin_arr) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
tran 5p 90n
linearize

* PLATE STEP AT THE SLICE'S OWN LEVEL
* Level k (0.55 + 0.1k V) sits on tap 2k + 1, so that slice's plate is the one measured.
let level = 0
let step_low = 1e3
let step_high = -1e3
let track_worst = 0
dowhile level < 8
  let start = 10n + level*10n
  let before = floor((start + 2.45n)/5p)
  let after = floor((start + 4.5n)/5p)
  let vin_mv = 550 + 100*level
  let slice = 2*level + 1
  let step_mv = 1000*(v(out$&slice)[after] - v(out$&slice)[before])
  echo "plate_step_at_$&vin_mv = $&step_mv"
  if step_mv < step_low
    let step_low = step_mv
  end
  if step_mv > step_high
    let step_high = step_mv
  end
  let other = 1
  dowhile other <= 15
    let error_mv = abs(1000*(v(out$&other)[before] - v(vin_arr)[before]))
    if error_mv > track_worst
      let track_worst = error_mv
    end
    let other = other + 1
  end
  let level = level + 1
end
let spread = step_high - step_low
echo "plate_step_spread_mv = $&spread"

* TRACKING
* Largest plate error of any slice when TRK falls. Every plate starts from its own tap, so the slices
* farthest from the input show the settling.
echo "track_error_max_mv = $&track_worst"

* GATE EDGES
* Taken in the conversion at 10 ns. TRKN must open the input gate only after CMP has fallen.
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = 9*v(vdd)[0]/10
meas tran trkn_fall trig v(trkn) val=$&high fall=2 targ v(trkn) val=$&low fall=2
meas tran trkp_rise trig v(trkp) val=$&low rise=2 targ v(trkp) val=$&high rise=2
meas tran skew trig v(trkn) val=$&half fall=2 targ v(trkp) val=$&half rise=2
meas tran opening trig v(cmp_arr) val=$&half fall=1 targ v(trkn) val=$&half rise=2
let trkn_fall_ps = 1e12*trkn_fall
let trkp_rise_ps = 1e12*trkp_rise
let edge_skew_ps = 1e12*skew
let open_after_cmp_ps = 1e12*opening
echo "trkn_fall_ps = $&trkn_fall_ps"
echo "trkp_rise_ps = $&trkp_rise_ps"
echo "edge_skew_ps = $&edge_skew_ps"
echo "open_after_cmp_ps = $&open_after_cmp_ps"
.endc
.end
