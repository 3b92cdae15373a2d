.subckt slice VIN VREF TRKN TRKP CMP P1 P2 P3 LAT LEGB PDN D VDD VSS

* BLOCKS
XSAMP VIN VREF PLATE TRKN TRKP CMPL VDD VSS sampler
XAMP PLATE X3 P1L P2 P3L LEGB PDN VDD VSS amp
XLAT X3 LAT PDN D VDD VSS latch

* P1L = P1 OR TRK
* TRK counts as high while either sampling gate is on (TRKN high or TRKP low). The plate is sampled when P1
* opens, so P1L waits for both gates to be off and then falls with a sharp edge, to keep the P1 dummy balanced.
XNO0 TRKB TRKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one gate load
XPO0 TRKB TRKN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XNO0
XNO1 P1B P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one gate load
XPO1 P1B P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XNO1
XNO2 P1X P1B NO2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ three in series
XNO3 NO2 TRKP NO3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ three in series
XNOT NO3 TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ three in series
XPO2 P1X P1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise only starts auto-zero
XPO3 P1X TRKP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise only starts auto-zero
XPOT P1X TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise only starts auto-zero
XNOB P1Y P1X VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fanout of three to XNOC
XPOB P1Y P1X VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.26 ps=4.26 $ twice XNOB
XNOC P1L P1Y VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 30 ps fall into XS1 and its dummy driver
XPOC P1L P1Y VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ twice XNOC

* P3L = P3 OR P2D
XNO4 P3X P3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of the series pfets
XNO5 P3X P2D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of the series pfets
XPO4 P3X P3 PO4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ two in series; P3X's rise starts P3L's fall, 0.45 ns at ss_cold drawn at half this
XPO5 PO4 P2D VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ two in series; P3X's rise starts P3L's fall
XNO6 P3L P3X VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ P3L carries about 54 fF of drawn wire, most of it its band track
XPO6 P3L P3X VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ twice XNO6

* P2D = P2 WITH A SLOW FALL
* Stage 3 stays closed after stage 2 opens, so that it takes up the charge that stage 2's release puts
* on O2. The weak XPD1 charging P2B sets the delay: drawn, P3L falls 0.39, 0.53 and 0.31 ns after P2 at
* tt, ss_cold and ff_hot, 3.4, 2.2 and 3.5 of stage 3's closed-loop constants by its auto-zero loop's
* crossing. A gate load on P2B doubled the delay and cost a fifth of the chain gain, because CMPL
* closes the reference gate only after P3L.
XND1 P2B P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall, P3L rises soon after P2
XPD1 P2B P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow rise of P2B, the delay
XND2 P2D P2B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall into XNO5 and XPO5
XPD2 P2D P2B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise into XNO5 and XPO5

* CMPL = CMP AND NOT P3L
XNO7 CMPB CMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CMPB waits on this edge: 0.4 ns at ss_cold drawn at 0.42 um
XPO7 CMPB CMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XNO7
XNO8 CMPL CMPB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fall only ends amplification
XNO9 CMPL P3L VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fall only ends amplification
XPO8 CMPL CMPB PO8 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ two in series, fast rise into the reference gate and 29 fF drawn
XPO9 PO8 P3L VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ two in series, fast rise into the reference gate and 29 fF drawn
.ends slice
