sampler_ron: on-resistance of the sampling gate over the input range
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
VIN vin_src 0 pwl(0 0.5 17n 0.50 17.05n 0.55 27n 0.55 27.05n 0.60 37n 0.60 37.05n 0.65 47n 0.65
+ 47.05n 0.70 57n 0.70 57.05n 0.75 67n 0.75 67.05n 0.80 77n 0.80 77.05n 0.85 87n 0.85 87.05n 0.90
+ 97n 0.90 97.05n 0.95 107n 0.95 107.05n 1.00 117n 1.00 117.05n 1.05 127n 1.05 127.05n 1.10 137n
+ 1.10 137.05n 1.15 147n 1.15 147.05n 1.20 157n 1.20 157.05n 1.25 167n 1.25 167.05n 1.30)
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

* SENSE SOURCES
* Plate 8 is held 1 mV under the input and plate 9 on it. The input still settles during track, and
* both plates draw the same charging current, so the difference of the two currents is the gate's own.
VSENSE vin_arr out8 1m
VZERO vin_arr out9 0

.control
set num_threads=1
save i(vsense) i(vzero)
tran 5p 180n
linearize

* ON-RESISTANCE
* Current averaged over the last 0.5 ns of each track slot
let level = 0
let worst = 0
dowhile level < 17
  let start = 10n + level*10n
  let first = floor((start + 1.9n)/5p)
  let last = floor((start + 2.4n)/5p)
  let current = mean(i(vsense)[first,last] - i(vzero)[first,last])
  let ron_kohm = 1e-6/abs(current)
  let vin_mv = 500 + 50*level
  echo "ron_at_$&vin_mv = $&ron_kohm"
  if ron_kohm > worst
    let worst = ron_kohm
  end
  let level = level + 1
end
echo "ron_max_kohm = $&worst"
.endc
.end
