.subckt trk_driver VIN TRK CMP TRKN TRKP VDD VSS
* VIN is left unconnected. The plain gates stay under 2 kOhm at ss_cold, so TRKN is not bootstrapped.
* The drawn driver's inner nets carry 6 to 25 fF of wire (extracted), so the stages before the last are
* about twice as wide as a schematic alone would need: at the first sizes, TRKN fell 0.8 ns after TRK.

* CMP COMPLEMENT
XNCB CMPB CMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one NAND input and 6 fF drawn
XPCB CMPB CMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XNCB

* TRACK GATE
* TRKN can rise only when CMPB is high, so the input gate never opens while the reference gate is closed.
XNG1 GATEB TRK STACK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice XNSA
XNG2 STACK CMPB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice XNSA
XPG1 GATEB TRK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up matched to one series nfet
XPG2 GATEB CMPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up matched to one series nfet

* SPLIT
* The pass gate stands in for the inverter of the other branch, so both branches reach the chains together.
XNPS GATEB VDD SPLITN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay matched to XNSA
XPPS GATEB VSS SPLITN VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ delay matched to XPSA
XNSA SPLITP GATEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same load as the pass gate
XPSA SPLITP GATEB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice XNSA

* TRKN CHAIN
XNN1 TRKN1 SPLITN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of two and a half to XNN2
XPN1 TRKN1 SPLITN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XNN1
XNN2 TRKN2 TRKN1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ fanout of two to XNN3
XPN2 TRKN2 TRKN1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ twice XNN2
XNN3 TRKN TRKN2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 85 ps fall into 15 input gates and 100 fF of wire at tt
XPN3 TRKN TRKN2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice XNN3

* TRKP CHAIN
XNP1 TRKP1 SPLITP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNN1
XPP1 TRKP1 SPLITP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XPN1
XNP2 TRKP2 TRKP1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ same as XNN2
XPP2 TRKP2 TRKP1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ same as XPN2
XNP3 TRKP TRKP2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as XNN3
XPP3 TRKP TRKP2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as XPN3

* EDGE ALIGNMENT
* Weak cross-coupled pairs pull the two chains into step at each stage.
XNX1 TRKP1 TRKN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XNN1, aligns without fighting
XPX1 TRKP1 TRKN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XNX1
XNX2 TRKN1 TRKP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XNP1
XPX2 TRKN1 TRKP1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XNX2
XNX3 TRKP2 TRKN2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ a third of XNN2
XPX3 TRKP2 TRKN2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ twice XNX3
XNX4 TRKN2 TRKP2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ a third of XNP2
XPX4 TRKN2 TRKP2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ twice XNX4

.ends trk_driver
