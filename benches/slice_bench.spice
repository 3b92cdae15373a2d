* SUPPLIES
VDD vdd 0 {vdd}
VLEGB legb_src 0 {fast*vdd}
VPDN pdn_src 0 {vdd}

* INPUT AND REFERENCE
VVIN vin_src 0 0.9
VVREF vref_src 0 0.9
RVIN vin_src vin 50
RVREF vref_src vref 50

* PHASES
* One conversion from the auto-zero operating point with the latch in reset. Track and auto-zero are
* already settled there, so s0 is cut to 0.5 ns. The controller takes D a full slot after LAT rises
* (the plan's phase table, s0); D is read 2 ns after LAT, which leaves half a nanosecond for the flop.
.param start=0.5n
VTRK trk_src 0 pulse({vdd} 0 {start} 50p 50p {3*slot} {4*slot})
VP1 p1_src 0 pulse({vdd} 0 {start} 50p 50p {3*slot} {4*slot})
VP2 p2_src 0 pulse({vdd} 0 {start+slot} 50p 50p {2*slot} {4*slot})
VP3 p3_src 0 pulse({vdd} 0 {start+slot} 50p 50p {2*slot} {4*slot})
VCMP cmp_src 0 pulse(0 {vdd} {start+slot} 50p 50p {2*slot} {4*slot})
VLAT lat_src 0 pulse(0 {vdd} {start+2*slot} 50p 50p {2*slot} {4*slot})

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
XDRV vin trk cmp trkn trkp vdd 0 trk_driver

* OTHER SAMPLERS
* The other 14 samplers load TRKN and TRKP as in the array. Their reference gates stay open, because
* their own taps and ordered CMP are not modelled here.
.subckt other_sampler VIN VREF TRKN TRKP VDD
XS VIN VREF PLATE TRKN TRKP 0 VDD 0 sampler
CP PLATE 0 117f
.ends other_sampler
XOS2 vin vref trkn trkp vdd other_sampler
XOS3 vin vref trkn trkp vdd other_sampler
XOS4 vin vref trkn trkp vdd other_sampler
XOS5 vin vref trkn trkp vdd other_sampler
XOS6 vin vref trkn trkp vdd other_sampler
XOS7 vin vref trkn trkp vdd other_sampler
XOS8 vin vref trkn trkp vdd other_sampler
XOS9 vin vref trkn trkp vdd other_sampler
XOS10 vin vref trkn trkp vdd other_sampler
XOS11 vin vref trkn trkp vdd other_sampler
XOS12 vin vref trkn trkp vdd other_sampler
XOS13 vin vref trkn trkp vdd other_sampler
XOS14 vin vref trkn trkp vdd other_sampler
XOS15 vin vref trkn trkp vdd other_sampler

* SLICE LOAD
CD d 0 30f
