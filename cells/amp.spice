.subckt amp IN OUT P1 P2 P3 LEGB PDN VDD VSS

* Inverter sizes follow "Optimization of Chopper Amplifiers for Speed and Gain" (Fotouhi),
* Sections II and III: V1 from eq. 7, A1 from eq. 9, Td from eqs. 10 to 16, coupling loss from eq. 17.

* STAGE 1
XC1 G1 IN sky130_fd_pr__cap_mim_m3_1 w=13.84 l=3.46 $ 100 fF, top plate on the gate; long and low, so the nfet row and its lines to the channel stay short
XH1A H1A PDN_N VDD VDD sky130_fd_pr__pfet_01v8 w=8.25 l=0.15 ad=2.39 as=2.39 pd=17.1 ps=17.1 $ as wide as XP1A, drops 25 mV at tt
XP1A O1 G1 H1A VDD sky130_fd_pr__pfet_01v8 w=8.25 l=0.25 ad=2.39 as=2.39 pd=17.1 ps=17.1 $ Wp = 0.75 Wn for m = 1.8
XN1A O1 G1 F1A VSS sky130_fd_pr__nfet_01v8_lvt w=11.0 l=0.35 ad=3.19 as=3.19 pd=22.6 ps=22.6 $ 65 uA at tt; m 1.8, L 0.35/0.25, V1 0.65 V, A1 51, Av 6.7, Td 0.52 ns
XF1A F1A PDN VSS VSS sky130_fd_pr__nfet_01v8 w=3.63 l=0.15 ad=1.05 as=1.05 pd=7.84 ps=7.84 $ a third of XN1A, drops 13 mV at tt
XH1B H1B ENB_N VDD VDD sky130_fd_pr__pfet_01v8 w=17.2 l=0.15 ad=4.99 as=4.99 pd=35.0 ps=35.0 $ as wide as XP1B
XP1B O1 G1 H1B VDD sky130_fd_pr__pfet_01v8 w=17.2 l=0.25 ad=4.99 as=4.99 pd=35.0 ps=35.0 $ same ratio as leg A, so V1 holds in both modes
XN1B O1 G1 F1B VSS sky130_fd_pr__nfet_01v8_lvt w=23.0 l=0.35 ad=6.67 as=6.67 pd=46.6 ps=46.6 $ 135 uA at tt, 200 uA with leg A
XF1B F1B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=7.59 l=0.15 ad=2.2 as=2.2 pd=15.8 ps=15.8 $ a third of XN1B
XS1 O1 P1 G1 VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm R near 2 keeps 70 deg of margin with the plate floating
XD1 G1 P1_N G1 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ trimmed with XD3 on the drawn slice (see DUMMY TRIM)
XK1 O1 PDN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, holds the output low in power-down

* STAGE 2
XC2 G2 O1 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=2.4 $ 50 fF, top plate on the gate; as low as C1
XH2A H2A PDN_N VDD VDD sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.48 as=1.48 pd=10.8 ps=10.8 $ as wide as XP2A
XP2A O2 G2 H2A VDD sky130_fd_pr__pfet_01v8 w=5.1 l=0.25 ad=1.48 as=1.48 pd=10.8 ps=10.8 $ Wp = 0.75 Wn for m = 1.8
XN2A O2 G2 F2A VSS sky130_fd_pr__nfet_01v8_lvt w=6.8 l=0.35 ad=1.97 as=1.97 pd=14.2 ps=14.2 $ 40 uA at tt; m 1.8, L 0.35/0.25, V1 0.65 V, A1 51, Av 5.7, Td 0.86 ns
XF2A F2A PDN VSS VSS sky130_fd_pr__nfet_01v8 w=2.24 l=0.15 ad=0.65 as=0.65 pd=5.06 ps=5.06 $ a third of XN2A
XH2B H2B ENB_N VDD VDD sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.96 as=2.96 pd=21.0 ps=21.0 $ as wide as XP2B
XP2B O2 G2 H2B VDD sky130_fd_pr__pfet_01v8 w=10.2 l=0.25 ad=2.96 as=2.96 pd=21.0 ps=21.0 $ same ratio as leg A
XN2B O2 G2 F2B VSS sky130_fd_pr__nfet_01v8_lvt w=13.6 l=0.35 ad=3.94 as=3.94 pd=27.8 ps=27.8 $ 80 uA at tt, 120 uA with leg A
XF2B F2B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4.49 l=0.15 ad=1.3 as=1.3 pd=9.56 ps=9.56 $ a third of XN2B
XS2 O2 P2 G2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.19 V of overdrive at ss_cold, 70 deg of margin at tt
XD2 G2 P2_N G2 VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.4 of XS2, trimmed on the drawn slice
XK2 O2 PDN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, holds the output low in power-down

* STAGE 3
XC3 G3 O2 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=2.4 $ 50 fF, top plate on the gate; as low as C1
XH3A H3A PDN_N VDD VDD sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.48 as=1.48 pd=10.8 ps=10.8 $ as wide as XP3A
XP3A OUT G3 H3A VDD sky130_fd_pr__pfet_01v8 w=5.1 l=0.25 ad=1.48 as=1.48 pd=10.8 ps=10.8 $ Wp = 0.75 Wn for m = 1.8
XN3A OUT G3 F3A VSS sky130_fd_pr__nfet_01v8_lvt w=6.8 l=0.35 ad=1.97 as=1.97 pd=14.2 ps=14.2 $ 40 uA at tt; m 1.8, L 0.35/0.25, V1 0.65 V, A1 51, Td 0.2 ns into the latch
XF3A F3A PDN VSS VSS sky130_fd_pr__nfet_01v8 w=2.24 l=0.15 ad=0.65 as=0.65 pd=5.06 ps=5.06 $ a third of XN3A
XH3B H3B ENB_N VDD VDD sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 ad=2.96 as=2.96 pd=21.0 ps=21.0 $ as wide as XP3B
XP3B OUT G3 H3B VDD sky130_fd_pr__pfet_01v8 w=10.2 l=0.25 ad=2.96 as=2.96 pd=21.0 ps=21.0 $ same ratio as leg A
XN3B OUT G3 F3B VSS sky130_fd_pr__nfet_01v8_lvt w=13.6 l=0.35 ad=3.94 as=3.94 pd=27.8 ps=27.8 $ 80 uA at tt, 120 uA with leg A
XF3B F3B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4.49 l=0.15 ad=1.3 as=1.3 pd=9.56 ps=9.56 $ a third of XN3B
XS3 OUT P3 G3 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XS2
XD3 G3 P3_N G3 VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.35 of XS3, trimmed on the drawn slice
XK3 OUT PDN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, holds the output low in power-down

* DUMMY TRIM
* The dummies XD1 to XD3 are sized on the drawn slice, extracted with the drawn sampler and gate driver
* (offset bench, no mismatch). There each stage input also takes charge from its stage output (4.7 to 6.3 fF
* drawn) and from the switch lines of the other stages where they cross it (0.05 to 0.1 fF each), which
* the schematic does not hold, and the chain settles more slowly. At XD1 2.8, XD2 0.8 and XD3 1.2 um the
* drawn slice tripped 12.8 mV high at tt and 0.5 mV high at ff_hot; at XD1 1.6 and XD3 0.7 um it tripped
* 0.9 mV high at tt and 3.2 mV low at ff_hot (copies of the bench's run deck), and with the gate driver
* since widened it trips 0.1 and 3.8 mV low (signoff sim signoff/slice.toml offset). The trim's effect is
* not linear: 1 um less on XD1 alone moved tt by 8 mV at these sizes. In the schematic alone the dummies
* barely matter, because each stage's release residue is auto-zeroed by the next stage.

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
