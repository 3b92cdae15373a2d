.subckt amp IN OUT P1 P2 P3 LEGB PDN VDD VSS

* Inverter sizes follow "Optimization of Chopper Amplifiers for Speed and Gain" (Fotouhi),
* Sections II and III: V1 from eq. 7, A1 from eq. 9, Td from eqs. 10 to 16, coupling loss from eq. 17.
* With the drawn loads, a stage's gain at LAT is set by its coupling capacitor against its own input
* capacitance and gate-drain overlap (eqs. 17 and 18) rather than by A1, so C2 and C3 are large and the
* inverters narrow. The pfets are 0.18 um long because at ss_cold they set the current. C1 stays at
* 100 fF: at 150 fF the slice bench got the first conversion after a 350 mV step wrong at ss_cold.

* STAGE 1
XC1 G1 IN sky130_fd_pr__cap_mim_m3_1 w=13.84 l=3.46 $ 100 fF, top plate on the gate; long and low, so the nfet row and its lines to the channel stay short
XH1A H1A PDN_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.85 l=0.15 ad=1.12 as=1.12 pd=8.28 ps=8.28 $ as wide as XP1A, drops 50 mV at tt
XP1A O1 G1 H1A VDD sky130_fd_pr__pfet_01v8 w=3.85 l=0.18 ad=1.12 as=1.12 pd=8.28 ps=8.28 $ Wp = 0.5 Wn keeps V1 near 0.63 V at ss_cold
XN1A O1 G1 F1A VSS sky130_fd_pr__nfet_01v8_lvt w=7.7 l=0.35 ad=2.23 as=2.23 pd=16.0 ps=16.0 $ 55 uA at tt; L 0.35/0.18, V1 0.66 V, A1 34
XF1A F1A PDN VSS VSS sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 ad=1.12 as=1.12 pd=8.28 ps=8.28 $ half of XN1A, drops 11 mV at tt
XH1B H1B ENB_N VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=0.15 ad=3.51 as=3.51 pd=24.8 ps=24.8 $ as wide as XP1B
XP1B O1 G1 H1B VDD sky130_fd_pr__pfet_01v8 w=12.1 l=0.18 ad=3.51 as=3.51 pd=24.8 ps=24.8 $ same ratio as leg A, so V1 holds in both modes
XN1B O1 G1 F1B VSS sky130_fd_pr__nfet_01v8_lvt w=24.2 l=0.35 ad=7.02 as=7.02 pd=49.0 ps=49.0 $ three times leg A: 175 uA at tt, 230 uA with leg A
XF1B F1B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=12.1 l=0.15 ad=3.51 as=3.51 pd=24.8 ps=24.8 $ half of XN1B
XS1 O1 P1 G1 VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps 78 to 84 deg of margin with the plate floating
XD1 G1 P1_N G1 VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ trimmed with XD3 on the drawn slice (see DUMMY TRIM)
XK1 O1 PDN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, holds the output low in power-down

* STAGE 2
XC2 G2 O1 sky130_fd_pr__cap_mim_m3_1 w=16.96 l=4.24 $ 150 fF, top plate on the gate; 3.4 times the stage's gate capacitance in fast mode
XH2A H2A PDN_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.38 l=0.15 ad=0.69 as=0.69 pd=5.34 ps=5.34 $ as wide as XP2A
XP2A O2 G2 H2A VDD sky130_fd_pr__pfet_01v8 w=2.38 l=0.18 ad=0.69 as=0.69 pd=5.34 ps=5.34 $ Wp = 0.5 Wn, as in stage 1
XN2A O2 G2 F2A VSS sky130_fd_pr__nfet_01v8_lvt w=4.76 l=0.35 ad=1.38 as=1.38 pd=10.1 ps=10.1 $ 34 uA at tt; L 0.35/0.18, V1 0.66 V, A1 34
XF2A F2A PDN VSS VSS sky130_fd_pr__nfet_01v8 w=2.38 l=0.15 ad=0.69 as=0.69 pd=5.34 ps=5.34 $ half of XN2A
XH2B H2B ENB_N VDD VDD sky130_fd_pr__pfet_01v8 w=7.14 l=0.15 ad=2.07 as=2.07 pd=14.9 ps=14.9 $ as wide as XP2B
XP2B O2 G2 H2B VDD sky130_fd_pr__pfet_01v8 w=7.14 l=0.18 ad=2.07 as=2.07 pd=14.9 ps=14.9 $ same ratio as leg A
XN2B O2 G2 F2B VSS sky130_fd_pr__nfet_01v8_lvt w=14.28 l=0.35 ad=4.14 as=4.14 pd=29.1 ps=29.1 $ three times leg A: 105 uA at tt, 140 uA with leg A
XF2B F2B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.07 as=2.07 pd=14.9 ps=14.9 $ half of XN2B
XS2 O2 P2 G2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.16 V of overdrive at ss_cold in slow mode, 78 deg of margin at tt
XD2 G2 P2_N G2 VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.4 of XS2, trimmed on the drawn slice
XK2 O2 PDN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, holds the output low in power-down

* STAGE 3
XC3 G3 O2 sky130_fd_pr__cap_mim_m3_1 w=16.96 l=4.24 $ 150 fF, top plate on the gate; as C2
XH3A H3A PDN_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.38 l=0.15 ad=0.69 as=0.69 pd=5.34 ps=5.34 $ as wide as XP3A
XP3A OUT G3 H3A VDD sky130_fd_pr__pfet_01v8 w=2.38 l=0.18 ad=0.69 as=0.69 pd=5.34 ps=5.34 $ Wp = 0.5 Wn, as in stage 1
XN3A OUT G3 F3A VSS sky130_fd_pr__nfet_01v8_lvt w=4.76 l=0.35 ad=1.38 as=1.38 pd=10.1 ps=10.1 $ 34 uA at tt; L 0.35/0.18, V1 0.66 V, A1 34; two units of the latch's REF
XF3A F3A PDN VSS VSS sky130_fd_pr__nfet_01v8 w=2.38 l=0.15 ad=0.69 as=0.69 pd=5.34 ps=5.34 $ half of XN3A
XH3B H3B ENB_N VDD VDD sky130_fd_pr__pfet_01v8 w=7.14 l=0.15 ad=2.07 as=2.07 pd=14.9 ps=14.9 $ as wide as XP3B
XP3B OUT G3 H3B VDD sky130_fd_pr__pfet_01v8 w=7.14 l=0.18 ad=2.07 as=2.07 pd=14.9 ps=14.9 $ same ratio as leg A
XN3B OUT G3 F3B VSS sky130_fd_pr__nfet_01v8_lvt w=14.28 l=0.35 ad=4.14 as=4.14 pd=29.1 ps=29.1 $ three times leg A: 105 uA at tt, 140 uA with leg A
XF3B F3B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.07 as=2.07 pd=14.9 ps=14.9 $ half of XN3B
XS3 OUT P3 G3 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XS2
XD3 G3 P3_N G3 VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.35 of XS3, trimmed on the drawn slice
XK3 OUT PDN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, holds the output low in power-down

* DUMMY TRIM
* The dummies are sized on the drawn slice, extracted with the drawn sampler and gate driver (offset
* bench, no mismatch). Stage 2's release residue is taken up by stage 3, which opens later, and stage 1's
* by stage 2, except at ss_cold, where stage 1 still settles when stage 2 opens: 0.1 um on XD1 moves
* the trip point by 1 to 1.1 mV there and by 0.2 mV or less at tt and ff_hot. XD3 moves it by 0.3 to
* 0.5 mV a um. The common part of the trip point came from the sampler's dummies (cells/sampler.spice).
* With XD1 1.7, XD2 0.8, XD3 0.7 um and XNDUM 2.05 um the drawn slice trips -0.72, -0.29 and -0.06 mV
* from VREF at tt, ss_cold and ff_hot in fast mode and -0.80, -1.31 and +0.45 mV in slow mode
* (signoff sim signoff/slice.toml offset --samples 0, and offset_slow). At XD1 1.8 um slow mode at
* ss_cold moved only to -1.23 mV, while fast mode there went to +0.68 mV.

* LOCAL CONTROL
XNPDI PDN_N PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives six headers and three clamps
XPPDI PDN_N PDN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives six headers and three clamps
XNEA ENB_N LEGB ENX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ LEGB and PDN
XNEB ENX PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ LEGB and PDN
XPEA ENB_N LEGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ LEGB and PDN
XPEB ENB_N PDN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ LEGB and PDN
XNENI ENB ENB_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives three footers
XPENI ENB ENB_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives three footers
XND1I P1_N P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one dummy and 25 to 50 fF of drawn wire
XPD1I P1_N P1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XND1I
XND2I P2_N P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one dummy and 25 to 50 fF of drawn wire
XPD2I P2_N P2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XND2I
XND3I P3_N P3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one dummy and 25 to 50 fF of drawn wire
XPD3I P3_N P3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XND3I

.ends amp
