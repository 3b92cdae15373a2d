slice: VIN = VREF +/- 2.5 mV at three taps, fast and slow mode
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/slice.spice
.include cells/slice_loaded.spice
.param slot=2.5n fast=1

* SUPPLIES
* The slice has its own supply so that its auto-zero current is measured alone.
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VLEGB legb_src 0 {vdd*fast}
VPDN pdn_src 0 {vdd}

* INPUT AND REFERENCE
* Conversion k starts at 4k slots. Both levels move early in s0, after D of the previous conversion was taken.
VVIN vin_src 0 pwl(0 0.5525 {4.2*slot} 0.5525 {4.2*slot+50p} 0.5475 {8.2*slot} 0.5475 {8.2*slot+50p} 0.5525
+ {12.2*slot} 0.5525 {12.2*slot+50p} 0.9025 {16.2*slot} 0.9025 {16.2*slot+50p} 0.8975 {20.2*slot} 0.8975 {20.2*slot+50p} 0.9025
+ {24.2*slot} 0.9025 {24.2*slot+50p} 1.2525 {28.2*slot} 1.2525 {28.2*slot+50p} 1.2475 {32.2*slot} 1.2475 {32.2*slot+50p} 1.2525)
VVREF vref_src 0 pwl(0 0.55 {12.2*slot} 0.55 {12.2*slot+50p} 0.9 {24.2*slot} 0.9 {24.2*slot+50p} 1.25)
RVIN vin_src vin 50

* TAP IMPEDANCE
* VREF comes through the ladder's impedance at mid-scale, the highest of any tap: 150 Ohm of
* string and 10 Ohm of wire, with the tap's 4.4 pF of decoupling.
RVREF vref_src vtap 150
CVREF vtap 0 4.4p
RWREF vtap vref 10
CWREF vref 0 6f

* PHASES
VTRK trk_src 0 pulse({vdd} 0 {slot} 50p 50p {3*slot-50p} {4*slot})
VP1 p1_src 0 pulse({vdd} 0 {slot} 50p 50p {3*slot-50p} {4*slot})
VP2 p2_src 0 pulse({vdd} 0 {2*slot} 50p 50p {2*slot-50p} {4*slot})
VP3 p3_src 0 pulse({vdd} 0 {2*slot} 50p 50p {2*slot-50p} {4*slot})
VCMP cmp_src 0 pulse(0 {vdd} {2*slot} 50p 50p {2*slot-50p} {4*slot})
VLAT lat_src 0 pulse(0 {vdd} {3*slot} 50p 50p {2*slot-50p} {4*slot})

.subckt phase_drive IN OUT VDD
XBUF IN 0 0 VDD VDD BUF sky130_fd_sc_hd__buf_8
RW BUF OUT 200
CW OUT 0 150f
.ends phase_drive
XDTRK trk_src trk vddb phase_drive
XDP1 p1_src p1 vddb phase_drive
XDP2 p2_src p2 vddb phase_drive
XDP3 p3_src p3 vddb phase_drive
XDCMP cmp_src cmp vddb phase_drive
XDLAT lat_src lat vddb phase_drive
XDLEGB legb_src legb vddb phase_drive
XDPDN pdn_src pdn vddb phase_drive

* GATE DRIVER
XDRV vin trk cmp trkn trkp vddb 0 trk_driver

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

* SLICE
XDUT vin vref trkn trkp cmp p1 p2 p3 lat legb pdn d vdd 0 slice_loaded
CD d 0 30f

.control
set num_threads=1
save v(d) v(xdut.x3) v(lat) i(vdd)

foreach mode 1 0
  alterparam fast = $mode
  if $mode = 1
    alterparam slot = 2.5n
    set tslot = 2.5e-9
    set name = fast
  else
    alterparam slot = 10n
    set name = slow
    set tslot = 10e-9
  end
  reset

  * Charge injection of a few fC sets the result, so the tolerances are tightened after every reset.
  option chgtol=1e-16 reltol=1e-4 bypass=0
  let tstop = 37*$tslot
  tran 10p $&tstop

  * EXPECTED DECISIONS
  compose expect values 1 0 1 1 0 1 1 0 1
  let wrong = 0
  let swing_min = 10
  let k = 0
  while k < 9

    * DECISION AND STAGE-3 SWING
    * The swing is signed, positive in the direction of the expected decision.
    let tget = (4*k + 4)*$tslot - 20p
    let taz = (4*k + 1.9)*$tslot
    let krise = k + 1
    meas tran dval find v(d) at=$&tget
    meas tran x3az find v(xdut.x3) at=$&taz
    meas tran tlat when v(lat)=0.9 rise=$&krise
    meas tran x3lat find v(xdut.x3) at=$&tlat
    if (dval > 0.9) ne expect[k]
      let wrong = wrong + 1
      echo wrong decision in conversion $&k, $name mode
    end
    let swing = (x3lat - x3az)*(2*expect[k] - 1)
    if swing < swing_min
      let swing_min = swing
    end
    let k = k + 1
  end

  * AUTO-ZERO CURRENT
  let t0 = 32.5*$tslot
  let t1 = 33*$tslot
  meas tran iaz avg i(vdd) from=$&t0 to=$&t1
  let iaz_ua = -iaz*1e6
  let swing_mv = swing_min*1e3
  set wrong_$name = "$&wrong"
  set swing_$name = "$&swing_mv"
  set iaz_$name = "$&iaz_ua"
end

let wrong_decisions = $wrong_fast + $wrong_slow
let x3_swing_min_mv = min($swing_fast, $swing_slow)
let iaz_fast_ua = $iaz_fast
let iaz_slow_ua = $iaz_slow
print wrong_decisions x3_swing_min_mv iaz_fast_ua iaz_slow_ua
rusage time
.endc
.end
