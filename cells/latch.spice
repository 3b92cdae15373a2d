.subckt latch IN LAT PDN OUT VDD VSS

* REFERENCE
* The latch compares IN (stage 3's output) with REF, stage 3's trip point V1 copied by one drawn unit of
* its leg A tied as a diode. The same units give REF the same V1 over the corners, and IN drives the
* input pair with no gain stage of its own in front: an inverter of 6 to 12 uA there could not move the
* 25 to 30 fF that the drawn slice puts on its output before LAT, and at ss_cold left the latch undecided.
XHR HR PDN_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.19 l=0.15 ad=0.345 as=0.345 pd=2.96 ps=2.96 $ one unit of XH3A
XPR REF REF HR VDD sky130_fd_pr__pfet_01v8 w=1.19 l=0.18 ad=0.345 as=0.345 pd=2.96 ps=2.96 $ one unit of XP3A
XNR REF REF FR VSS sky130_fd_pr__nfet_01v8_lvt w=2.38 l=0.35 ad=0.69 as=0.69 pd=5.34 ps=5.34 $ one unit of XN3A, so it draws what one unit of stage 3 draws
XFR FR PDN VSS VSS sky130_fd_pr__nfet_01v8 w=1.19 l=0.15 ad=0.345 as=0.345 pd=2.96 ps=2.96 $ half of XF3A, as XF3A is to its two units
XKR REF PDN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, holds REF low in power-down

* REGENERATIVE LATCH
* A pfet pair: IN and REF sit at V1, 0.6 to 0.7 V, where an nfet pair has almost no overdrive at ss_cold
* (the extracted slice did not regenerate within 2 ns with 140 mV between them) and a pfet pair has 1 V.
* LAT low resets QA, QB, SA and SB to VSS; LAT high turns on the tail and the side whose input is lower
* rises first. IN above REF lets QA rise, and D follows QA.
XNL LATB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives the tail and four resets
XPL LATB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the reset has a whole slot
XMT TAIL LATB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twice an input device
XMA SA REF TAIL VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ at 4 um D rose 2 ns after LAT at ss_cold even with 1 V between the inputs, and the controller takes D 1.9 ns after LAT crosses at the slice
XMB SB IN TAIL VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XMA
XPA QA QB SA VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the input pair
XPB QB QA SB VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XPA
XNA QA QB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the decision while LAT is high
XNB QB QA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNA
XRA QA LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset has a whole slot
XRB QB LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset has a whole slot
XRSA SA LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset has a whole slot
XRSB SB LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset has a whole slot

* OUTPUT BUFFERS
* QA and QB see identical inverters to keep the latch free of load asymmetry ("A Mismatch
* Insensitive CMOS Dynamic Comparator for Pipeline A/D Converters", Section 2). The QB branch ends in a
* dummy. Two inverters keep D low while the latch is reset, in power-down too.
XN1A NA QA VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as wide as XP1A, so NA falls while QA is still low
XP1A NA QA VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as wide as XN1A
XN2A OUT NA VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives D and its wire
XP2A OUT NA VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twice XN2A
XN1B NB QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ same as XN1A
XP1B NB QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ same as XP1A
XN2B NB2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as XN2A
XP2B NB2 NB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as XP2A

* LOCAL CONTROL
XNPD PDN_N PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, smallest
XPPD PDN_N PDN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XNPD

.ends latch
