.subckt latch IN LAT PDN OUT VDD VSS

* INPUT INVERTERS
* Both copy the amp inverter's devices, so their trip point follows V1 of stage 3 over the corners.
XHI HI PDN_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ as wide as XPI
XPI A IN HI VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.25 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ 0.5 of XNI puts the trip at 0.65 V, 6 uA at tt
XNI A IN FI VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide enough to escape the narrow-width threshold rise
XFI FI PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, few mV drop at 6 uA
XKA A PDN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, holds A low in power-down
XHJ HJ PDN_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ same as XHI
XPJ B A HJ VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.25 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ same as XPI
XNJ B A FJ VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ same as XNI
XFJ FJ PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as XFI
XKB B PDN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, holds B high in power-down

* REGENERATIVE LATCH
XMT TAIL LAT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice an input device
XMA SA A TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inputs arrive near the rails, size sets speed only
XMB SB B TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XMA
XNA QA QB SA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the input pair
XNB QB QA SB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XNA
XPA QA QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the decision while LAT is high
XPB QB QA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPA
XRA QA LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset has a whole slot
XRB QB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset has a whole slot
XRSA SA LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset has a whole slot
XRSB SB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset has a whole slot

* OUTPUT BUFFERS
* QA and QB see identical inverters to keep the latch free of load asymmetry ("A Mismatch
* Insensitive CMOS Dynamic Comparator for Pipeline A/D Converters", Section 2). The QA branch ends in a dummy.
XN1A NA QA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as XN1B
XP1A NA QA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as XP1B
XN2A NA2 NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as XN2B
XP2A NA2 NA VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.26 ps=4.26 $ same as XP2B
XN1B NB QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest load on the latch node
XP1B NB QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XN1B
XN2B NB2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fanout of two
XP2B NB2 NB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.26 ps=4.26 $ twice XN2B
XN3B OUT NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 60 ps into 30 fF of wire
XP3B OUT NB2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XN3B

* LOCAL CONTROL
XNPD PDN_N PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, smallest
XPPD PDN_N PDN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XNPD

.ends latch
