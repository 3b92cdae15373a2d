* SLICES AT TAPS 1, 8 AND 15
* The including deck sets slot, fast and start, the controller's output timing (clock_to_rise,
* clock_to_fall, rise_ramp, fall_ramp) and each input as a PWL source that its control block alters.

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 1.3
RREFP refp_src refp 5
CREFP refp 0 10p
VREFN refn_src 0 0.5
RREFN refn_src refn 5
CREFN refn 0 10p
VLEGB legb_src 0 {fast*vdd}
VPDN pdn_src 0 {vdd}
RPDN pdn_src pdn_ladder 50

* LADDER AND TAP WIRES
XLADDER refp refn pdn_ladder tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 vdd 0 ladder
RT1 tap1 vref1 10
CT1 vref1 0 6f
RT8 tap8 vref8 10
CT8 vref8 0 6f
RT15 tap15 vref15 10
CT15 vref15 0 6f

* INPUTS
* The array's fifteen sampling gates hang on one 50 Ohm source. Here each slice has its own input with
* four more samplers on it, five gates in all, so each source is 150 Ohm to keep the kick that the
* gates give the pin as TRKN falls, and its time constant, as in the array.
VVIN1 vin1_src 0 PWL(0 0.55 1 0.55)
VVIN8 vin8_src 0 PWL(0 0.9 1 0.9)
VVIN15 vin15_src 0 PWL(0 1.25 1 1.25)
RVIN1 vin1_src vin1_pin 150
RVIN8 vin8_src vin8_pin 150
RVIN15 vin15_src vin15_pin 150
RWVIN1 vin1_pin vin1 12
CWVIN1 vin1 0 7f
RWVIN8 vin8_pin vin8 12
CWVIN8 vin8 0 7f
RWVIN15 vin15_pin vin15 12
CWVIN15 vin15 0 7f

* PHASES
* Each controller output changes at its clock edge plus the kit flop's clock-to-output delay, with
* the output bridge's ramp, and reaches the slices through a kit buffer and the array's wire.
* Edge s1 is at start, s2 one slot later and s3 two; LAT is not released in the run.
.param trk_fall={start + clock_to_fall - fall_ramp/2}
.param s2_fall={start + slot + clock_to_fall - fall_ramp/2}
.param s2_rise={start + slot + clock_to_rise - rise_ramp/2}
.param lat_rise={start + 2*slot + clock_to_rise - rise_ramp/2}
VTRK trk_src 0 PWL(0 {vdd} {trk_fall} {vdd} {trk_fall + fall_ramp} 0)
VP1 p1_src 0 PWL(0 {vdd} {trk_fall} {vdd} {trk_fall + fall_ramp} 0)
VP2 p2_src 0 PWL(0 {vdd} {s2_fall} {vdd} {s2_fall + fall_ramp} 0)
VP3 p3_src 0 PWL(0 {vdd} {s2_fall} {vdd} {s2_fall + fall_ramp} 0)
VCMP cmp_src 0 PWL(0 0 {s2_rise} 0 {s2_rise + rise_ramp} {vdd})
VLAT lat_src 0 PWL(0 0 {lat_rise} 0 {lat_rise + rise_ramp} {vdd})

* The buffer's load stands for the wire along the array and the other slices' gates, as in the
* slice benches.
.subckt phase_drive IN OUT VDD
XBUF IN 0 0 VDD VDD BUF sky130_fd_sc_hd__buf_8
RW BUF OUT 200
CW OUT 0 150f
.ends phase_drive
XDTRK trk_src trk vdd phase_drive
XDP1 p1_src p1 vdd phase_drive
XDP2 p2_src p2 vdd phase_drive
XDP3 p3_src p3 vdd phase_drive
XDCMP cmp_src cmp vdd phase_drive
XDLAT lat_src lat vdd phase_drive
XDLEGB legb_src legb vdd phase_drive
XDPDN pdn_src pdn vdd phase_drive

* GATE DRIVER
XDRV vin8 trk cmp trkn trkp vdd 0 trk_driver

* OTHER SAMPLERS
* Twelve samplers load TRKN, TRKP and the inputs as the rest of the array does. Their reference gates
* stay open.
.subckt plate_sampler VIN VREF TRKN TRKP VDD
XS VIN VREF PLATE TRKN TRKP 0 VDD 0 sampler
CP PLATE 0 117f
.ends plate_sampler
XOS1A vin1 vref1 trkn trkp vdd plate_sampler
XOS1B vin1 vref1 trkn trkp vdd plate_sampler
XOS1C vin1 vref1 trkn trkp vdd plate_sampler
XOS1D vin1 vref1 trkn trkp vdd plate_sampler
XOS8A vin8 vref8 trkn trkp vdd plate_sampler
XOS8B vin8 vref8 trkn trkp vdd plate_sampler
XOS8C vin8 vref8 trkn trkp vdd plate_sampler
XOS8D vin8 vref8 trkn trkp vdd plate_sampler
XOS15A vin15 vref15 trkn trkp vdd plate_sampler
XOS15B vin15 vref15 trkn trkp vdd plate_sampler
XOS15C vin15 vref15 trkn trkp vdd plate_sampler
XOS15D vin15 vref15 trkn trkp vdd plate_sampler

* SLICES
XSLICE1 vin1 vref1 trkn trkp cmp p1 p2 p3 lat legb pdn d1 vdd 0 slice_loaded
XSLICE8 vin8 vref8 trkn trkp cmp p1 p2 p3 lat legb pdn d8 vdd 0 slice_loaded
XSLICE15 vin15 vref15 trkn trkp cmp p1 p2 p3 lat legb pdn d15 vdd 0 slice_loaded

* DECISION WIRES
CD1 d1 0 30f
CD8 d8 0 30f
CD15 d15 0 30f
