az_loop: return ratio of each auto-zero loop, broken at its feedback switch

* SUPPLY AND LEVEL
VDD vdd 0 {vdd}
VLEVEL level 0 0.9

* AMPLIFIER IN ITS SLICE
* The sampler is off, so the input plate floats as it does when P1 opens. The latch is held in reset,
* because with LAT high its metastable state gives the 12 copies a false operating point.
.subckt az_copy P1 P2 P3 LEGB LEVEL VDD
XSAMP LEVEL LEVEL PLATE 0 VDD 0 VDD 0 sampler
XAMP PLATE X3 P1 P2 P3 LEGB VDD VDD 0 amp
XLAT X3 0 VDD D VDD 0 latch
CPL PLATE 0 18.4f
CPG1 PLATE XAMP.G1 4.8f
CG1 XAMP.G1 0 17.8f
CGO1 XAMP.G1 XAMP.O1 4.9f
CO1 XAMP.O1 0 27.7f
CG2 XAMP.G2 0 21.9f
CGO2 XAMP.G2 XAMP.O2 3.8f
CO2 XAMP.O2 0 24.0f
CG3 XAMP.G3 0 20.9f
CGO3 XAMP.G3 X3 4.3f
CX3 X3 0 18.0f
CD D 0 30f
.ends az_copy

* LOOPS
* The stage under test has its own switch open. A bench switch of the same size closes the loop
* through the injection point, a series voltage in the V copy and a shunt current in the I copy.
.param wsw1=4 wsw2=2 wsw3=2
XV_S1_FAST 0 vdd vdd vdd level vdd az_copy
XRV_S1_FAST xv_s1_fast.xamp.o1 vdd bv_s1_fast 0 sky130_fd_pr__nfet_01v8 w={wsw1} l=0.15 ad={0.29*wsw1} as={0.29*wsw1} pd={2*wsw1+0.58} ps={2*wsw1+0.58}
VTV_S1_FAST xv_s1_fast.xamp.g1 bv_s1_fast dc 0 ac 1
XI_S1_FAST 0 vdd vdd vdd level vdd az_copy
XRI_S1_FAST xi_s1_fast.xamp.o1 vdd bi_s1_fast 0 sky130_fd_pr__nfet_01v8 w={wsw1} l=0.15 ad={0.29*wsw1} as={0.29*wsw1} pd={2*wsw1+0.58} ps={2*wsw1+0.58}
VTI_S1_FAST xi_s1_fast.xamp.g1 bi_s1_fast dc 0 ac 0
ITI_S1_FAST 0 bi_s1_fast dc 0 ac 1
XV_S2_FAST vdd 0 vdd vdd level vdd az_copy
XRV_S2_FAST xv_s2_fast.xamp.o2 vdd bv_s2_fast 0 sky130_fd_pr__nfet_01v8 w={wsw2} l=0.15 ad={0.29*wsw2} as={0.29*wsw2} pd={2*wsw2+0.58} ps={2*wsw2+0.58}
VTV_S2_FAST xv_s2_fast.xamp.g2 bv_s2_fast dc 0 ac 1
XI_S2_FAST vdd 0 vdd vdd level vdd az_copy
XRI_S2_FAST xi_s2_fast.xamp.o2 vdd bi_s2_fast 0 sky130_fd_pr__nfet_01v8 w={wsw2} l=0.15 ad={0.29*wsw2} as={0.29*wsw2} pd={2*wsw2+0.58} ps={2*wsw2+0.58}
VTI_S2_FAST xi_s2_fast.xamp.g2 bi_s2_fast dc 0 ac 0
ITI_S2_FAST 0 bi_s2_fast dc 0 ac 1
XV_S3_FAST vdd vdd 0 vdd level vdd az_copy
XRV_S3_FAST xv_s3_fast.x3 vdd bv_s3_fast 0 sky130_fd_pr__nfet_01v8 w={wsw3} l=0.15 ad={0.29*wsw3} as={0.29*wsw3} pd={2*wsw3+0.58} ps={2*wsw3+0.58}
VTV_S3_FAST xv_s3_fast.xamp.g3 bv_s3_fast dc 0 ac 1
XI_S3_FAST vdd vdd 0 vdd level vdd az_copy
XRI_S3_FAST xi_s3_fast.x3 vdd bi_s3_fast 0 sky130_fd_pr__nfet_01v8 w={wsw3} l=0.15 ad={0.29*wsw3} as={0.29*wsw3} pd={2*wsw3+0.58} ps={2*wsw3+0.58}
VTI_S3_FAST xi_s3_fast.xamp.g3 bi_s3_fast dc 0 ac 0
ITI_S3_FAST 0 bi_s3_fast dc 0 ac 1

XV_S1_SLOW 0 vdd vdd 0 level vdd az_copy
XRV_S1_SLOW xv_s1_slow.xamp.o1 vdd bv_s1_slow 0 sky130_fd_pr__nfet_01v8 w={wsw1} l=0.15 ad={0.29*wsw1} as={0.29*wsw1} pd={2*wsw1+0.58} ps={2*wsw1+0.58}
VTV_S1_SLOW xv_s1_slow.xamp.g1 bv_s1_slow dc 0 ac 1
XI_S1_SLOW 0 vdd vdd 0 level vdd az_copy
XRI_S1_SLOW xi_s1_slow.xamp.o1 vdd bi_s1_slow 0 sky130_fd_pr__nfet_01v8 w={wsw1} l=0.15 ad={0.29*wsw1} as={0.29*wsw1} pd={2*wsw1+0.58} ps={2*wsw1+0.58}
VTI_S1_SLOW xi_s1_slow.xamp.g1 bi_s1_slow dc 0 ac 0
ITI_S1_SLOW 0 bi_s1_slow dc 0 ac 1
XV_S2_SLOW vdd 0 vdd 0 level vdd az_copy
XRV_S2_SLOW xv_s2_slow.xamp.o2 vdd bv_s2_slow 0 sky130_fd_pr__nfet_01v8 w={wsw2} l=0.15 ad={0.29*wsw2} as={0.29*wsw2} pd={2*wsw2+0.58} ps={2*wsw2+0.58}
VTV_S2_SLOW xv_s2_slow.xamp.g2 bv_s2_slow dc 0 ac 1
XI_S2_SLOW vdd 0 vdd 0 level vdd az_copy
XRI_S2_SLOW xi_s2_slow.xamp.o2 vdd bi_s2_slow 0 sky130_fd_pr__nfet_01v8 w={wsw2} l=0.15 ad={0.29*wsw2} as={0.29*wsw2} pd={2*wsw2+0.58} ps={2*wsw2+0.58}
VTI_S2_SLOW xi_s2_slow.xamp.g2 bi_s2_slow dc 0 ac 0
ITI_S2_SLOW 0 bi_s2_slow dc 0 ac 1
XV_S3_SLOW vdd vdd 0 0 level vdd az_copy
XRV_S3_SLOW xv_s3_slow.x3 vdd bv_s3_slow 0 sky130_fd_pr__nfet_01v8 w={wsw3} l=0.15 ad={0.29*wsw3} as={0.29*wsw3} pd={2*wsw3+0.58} ps={2*wsw3+0.58}
VTV_S3_SLOW xv_s3_slow.xamp.g3 bv_s3_slow dc 0 ac 1
XI_S3_SLOW vdd vdd 0 0 level vdd az_copy
XRI_S3_SLOW xi_s3_slow.x3 vdd bi_s3_slow 0 sky130_fd_pr__nfet_01v8 w={wsw3} l=0.15 ad={0.29*wsw3} as={0.29*wsw3} pd={2*wsw3+0.58} ps={2*wsw3+0.58}
VTI_S3_SLOW xi_s3_slow.xamp.g3 bi_s3_slow dc 0 ac 0
ITI_S3_SLOW 0 bi_s3_slow dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* SWITCH OVERDRIVE
* Each switch is read in a copy where its own stage is closed.
let overdrive_s1_fast_v = @m.xv_s2_fast.xamp.xs1.msky130_fd_pr__nfet_01v8[vgs] - @m.xv_s2_fast.xamp.xs1.msky130_fd_pr__nfet_01v8[vth]
let overdrive_s2_fast_v = @m.xv_s1_fast.xamp.xs2.msky130_fd_pr__nfet_01v8[vgs] - @m.xv_s1_fast.xamp.xs2.msky130_fd_pr__nfet_01v8[vth]
let overdrive_s3_fast_v = @m.xv_s1_fast.xamp.xs3.msky130_fd_pr__nfet_01v8[vgs] - @m.xv_s1_fast.xamp.xs3.msky130_fd_pr__nfet_01v8[vth]
let overdrive_s1_slow_v = @m.xv_s2_slow.xamp.xs1.msky130_fd_pr__nfet_01v8[vgs] - @m.xv_s2_slow.xamp.xs1.msky130_fd_pr__nfet_01v8[vth]
let overdrive_s2_slow_v = @m.xv_s1_slow.xamp.xs2.msky130_fd_pr__nfet_01v8[vgs] - @m.xv_s1_slow.xamp.xs2.msky130_fd_pr__nfet_01v8[vth]
let overdrive_s3_slow_v = @m.xv_s1_slow.xamp.xs3.msky130_fd_pr__nfet_01v8[vgs] - @m.xv_s1_slow.xamp.xs3.msky130_fd_pr__nfet_01v8[vth]
print overdrive_s1_fast_v overdrive_s2_fast_v overdrive_s3_fast_v overdrive_s1_slow_v overdrive_s2_slow_v overdrive_s3_slow_v

ac dec 40 1e6 1e11

* RETURN RATIO
* Middlebrook's combination of the two injections, T = (Tv Ti - 1)/(Tv + Ti + 2), positive at DC.
foreach loop s1_fast s2_fast s3_fast s1_slow s2_slow s3_slow
  let tv = -v(bv_$loop)/(1 + v(bv_$loop))
  let ti = (1 + i(vti_$loop))/(-i(vti_$loop))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(t)
  let phase_deg = cph(t)*180/pi
  wrdata az_{$loop}.dat gain_db phase_deg
  meas ac fc when gain_db=0 fall=1
  meas ac phase find phase_deg at=$&fc
  let margin = 180 + phase
  let dc_gain = gain_db[0]
  echo margin_deg_$loop = $&margin
  echo dc_gain_db_$loop = $&dc_gain
  let crossing = fc/1e9
  echo crossing_ghz_$loop = $&crossing
end
rusage time
.endc
.end
