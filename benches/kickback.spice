* KICKBACK
* Transitions 4 and 12 with the other CMP gates closing or held open
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vc=0.7 others=1
.param step=0.5m nconv=54 window=16m
.param lo={vc - window}

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 1.3
RREFP refp_src refp 5
CREFP refp 0 10p
VREFN refn_src 0 0.5
RREFN refn_src refn 5
CREFN refn 0 10p

* INPUT
* A slow ramp of one step a conversion across the tap at vc, from lo
VVIN vin_src 0 PWL(0 {lo} {nconv*4*slot} {lo + nconv*step})
RIN vin_src vin 50
RW_VIN vin vin_arr 4
CW_VIN vin_arr 0 20f

* PHASES
* Slots from pulse sources with 50 ps edges, one kit buffer a phase as in the array.
* CMP reaches slice 4, slice 12, the other 13 slices and the gate driver through four kit gates.
* With others = 0 every slice but the one whose transition is searched holds its reference gate open.
VTRK trk_src 0 PULSE({vdd} 0 {slot} 50p 50p {3*slot-50p} {4*slot})
VP1 p1_src 0 PULSE({vdd} 0 {slot} 50p 50p {3*slot-50p} {4*slot})
VP2 p2_src 0 PULSE({vdd} 0 {2*slot} 50p 50p {2*slot-50p} {4*slot})
VP3 p3_src 0 PULSE({vdd} 0 {2*slot} 50p 50p {2*slot-50p} {4*slot})
VCMP cmp_src 0 PULSE(0 {vdd} {2*slot} 50p 50p {2*slot-50p} {4*slot})
VLAT lat_src 0 PULSE(0 {vdd} {3*slot} 50p 50p {2*slot-50p} {4*slot})
VLEGB legb_src 0 {fast*vdd}
VPDN pdn_src 0 {vdd}
VEN4 en4 0 {(vc < 0.9 ? 1 : others)*vdd}
VEN12 en12 0 {(vc < 0.9 ? others : 1)*vdd}
VOTHER other_en 0 {others*vdd}

.subckt phase_drive IN OUT VDD
XBUF IN 0 0 VDD VDD BUF sky130_fd_sc_hd__buf_8
RW BUF OUT 55
CW OUT 0 12f
.ends phase_drive
XDTRK trk_src trk_arr vdd phase_drive
XDP1 p1_src p1_arr vdd phase_drive
XDP2 p2_src p2_arr vdd phase_drive
XDP3 p3_src p3_arr vdd phase_drive
XDLAT lat_src lat_arr vdd phase_drive
XDLEGB legb_src legb_arr vdd phase_drive
XDPDN pdn_src pdn_arr vdd phase_drive
XG4 cmp_src en4 0 0 vdd vdd cmp4_in sky130_fd_sc_hd__and2_1
XG12 cmp_src en12 0 0 vdd vdd cmp12_in sky130_fd_sc_hd__and2_1
XGOTHER cmp_src other_en 0 0 vdd vdd cmp_other_in sky130_fd_sc_hd__and2_1
XD4 cmp4_in cmp4 vdd phase_drive
XD12 cmp12_in cmp12 vdd phase_drive
XDOTHER cmp_other_in cmp_other vdd phase_drive
XGDRV cmp_src vdd 0 0 vdd vdd cmp_drv_in sky130_fd_sc_hd__and2_1
XDDRV cmp_drv_in cmp_drv vdd phase_drive

* LADDER, DRIVER AND SLICES
XLADDER refp refn pdn_arr tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vdd 0 ladder
RT1 tap1 vref1 10
CT1 vref1 0 6f
RT2 tap2 vref2 10
CT2 vref2 0 6f
RT3 tap3 vref3 10
CT3 vref3 0 6f
RT4 tap4 vref4 10
CT4 vref4 0 6f
RT5 tap5 vref5 10
CT5 vref5 0 6f
RT6 tap6 vref6 10
CT6 vref6 0 6f
RT7 tap7 vref7 10
CT7 vref7 0 6f
RT8 tap8 vref8 10
CT8 vref8 0 6f
RT9 tap9 vref9 10
CT9 vref9 0 6f
RT10 tap10 vref10 10
CT10 vref10 0 6f
RT11 tap11 vref11 10
CT11 vref11 0 6f
RT12 tap12 vref12 10
CT12 vref12 0 6f
RT13 tap13 vref13 10
CT13 vref13 0 6f
RT14 tap14 vref14 10
CT14 vref14 0 6f
RT15 tap15 vref15 10
CT15 vref15 0 6f
XTRKDRV vin_arr trk_arr cmp_drv trkn trkp vdd 0 trk_driver
XSLICE1 vin_arr vref1 trkn trkp cmp_other p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d1 vdd 0 slice_loaded
XSLICE2 vin_arr vref2 trkn trkp cmp_other p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d2 vdd 0 slice_loaded
XSLICE3 vin_arr vref3 trkn trkp cmp_other p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d3 vdd 0 slice_loaded
XSLICE4 vin_arr vref4 trkn trkp cmp4 p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d4 vdd 0 slice_loaded
XSLICE5 vin_arr vref5 trkn trkp cmp_other p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d5 vdd 0 slice_loaded
XSLICE6 vin_arr vref6 trkn trkp cmp_other p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d6 vdd 0 slice_loaded
XSLICE7 vin_arr vref7 trkn trkp cmp_other p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d7 vdd 0 slice_loaded
XSLICE8 vin_arr vref8 trkn trkp cmp_other p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d8 vdd 0 slice_loaded
XSLICE9 vin_arr vref9 trkn trkp cmp_other p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d9 vdd 0 slice_loaded
XSLICE10 vin_arr vref10 trkn trkp cmp_other p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d10 vdd 0 slice_loaded
XSLICE11 vin_arr vref11 trkn trkp cmp_other p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d11 vdd 0 slice_loaded
XSLICE12 vin_arr vref12 trkn trkp cmp12 p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d12 vdd 0 slice_loaded
XSLICE13 vin_arr vref13 trkn trkp cmp_other p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d13 vdd 0 slice_loaded
XSLICE14 vin_arr vref14 trkn trkp cmp_other p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d14 vdd 0 slice_loaded
XSLICE15 vin_arr vref15 trkn trkp cmp_other p1_arr p2_arr p3_arr lat_arr legb_arr pdn_arr d15 vdd 0 slice_loaded
CD1 d1 0 30f
CD2 d2 0 30f
CD3 d3 0 30f
CD4 d4 0 30f
CD5 d5 0 30f
CD6 d6 0 30f
CD7 d7 0 30f
CD8 d8 0 30f
CD9 d9 0 30f
CD10 d10 0 30f
CD11 d11 0 30f
CD12 d12 0 30f
CD13 d13 0 30f
CD14 d14 0 30f
CD15 d15 0 30f

.tran 100p {(nconv + 1)*4*slot}

.control
set num_threads=1
save v(d4) v(d12)
let step = $step
let nconv = $nconv
let window = $window
let tslot = $tslot
alterparam step = $&step
alterparam nconv = $&nconv
alterparam window = $&window

* Each run reads conversions 2 to nconv - 1. The first must decide low and the last high, or the
* transition lies outside the window and the bench stops with an error.
foreach case 1 2 3 4
  let vc = 0.7
  if $case > 2
    let vc = 1.1
  end
  let others = 1
  if ($case = 2) or ($case = 4)
    let others = 0
  end
  alterparam vc = $&vc
  alterparam others = $&others
  reset
  run
  if vc < 0.9
    let d = v(d4)
  else
    let d = v(d12)
  end
  let below = 0
  let k = 2
  while k < nconv
    let tread = (4*k + 4.8)*tslot
    meas tran dk find d at=$&tread
    if dk < 0.9
      let below = below + 1
    end
    if k = 2
      let first = dk
    end
    let k = k + 1
  end
  if first > 0.9
    echo "kickback case $case: conversion 2 already decides high, the transition lies below the window"
    quit 1
  end
  if dk < 0.9
    echo "kickback case $case: the last conversion still decides low, the transition lies above the window"
    quit 1
  end

  * The input at conversion k's sampling instant, a quarter conversion in, is lo + (k + 0.25) step.
  * Each result is kept as a string, because every run starts a plot without the last one's vectors.
  let level = vc - window + (2 + below - 0.25)*step
  echo "kickback case $case: transition at $&level V"
  if $case = 1
    set t4_closing = "$&level"
  end
  if $case = 2
    set t4_open = "$&level"
  end
  if $case = 3
    set t12_closing = "$&level"
  end
  if $case = 4
    set t12_open = "$&level"
  end
end

let transition_4_v = $t4_closing
let transition_12_v = $t12_closing
let transition_4_open_v = $t4_open
let transition_12_open_v = $t12_open
let shift_t4_mv = ($t4_closing - $t4_open)*1e3
let shift_t12_mv = ($t12_closing - $t12_open)*1e3
print transition_4_v transition_12_v transition_4_open_v transition_12_open_v shift_t4_mv shift_t12_mv
rusage time
.endc
