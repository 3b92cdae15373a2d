.subckt ladder REFP REFN PDN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VDD VSS

* POWER-DOWN SWITCH
* nMOS at the REFN end: it sees 1.3 V of VGS, where a pMOS at REFP would see 1.3 V of VSG with
* body effect and need about six times the width for the same on-resistance.
XMSW BOT PDN REFN VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22 $ 13.6 Ohm at tt, under 1 mV of tap error over corners

* BOTTOM SEGMENT
* 125 Ohm less the 25 Ohm reference impedance and the switch: three 259 Ohm pieces in parallel
* keep the head share of the resistance near that of the inner segments.
XRB1 BOT TAP1 VSS sky130_fd_pr__res_high_po w=2.85 l=1.02 $ 259 Ohm
XRB2 BOT TAP1 VSS sky130_fd_pr__res_high_po w=2.85 l=1.02 $ 259 Ohm
XRB3 BOT TAP1 VSS sky130_fd_pr__res_high_po w=2.85 l=1.02 $ 259 Ohm

* INNER SEGMENTS
* 125 Ohm each, two 250 Ohm pieces in parallel, 2.85 um wide for matching
XR1_1 TAP1 TAP2 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR1_2 TAP1 TAP2 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR2_1 TAP2 TAP3 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR2_2 TAP2 TAP3 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR3_1 TAP3 TAP4 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR3_2 TAP3 TAP4 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR4_1 TAP4 TAP5 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR4_2 TAP4 TAP5 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR5_1 TAP5 TAP6 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR5_2 TAP5 TAP6 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR6_1 TAP6 TAP7 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR6_2 TAP6 TAP7 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR7_1 TAP7 TAP8 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR7_2 TAP7 TAP8 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR8_1 TAP8 TAP9 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR8_2 TAP8 TAP9 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR9_1 TAP9 TAP10 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR9_2 TAP9 TAP10 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR10_1 TAP10 TAP11 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR10_2 TAP10 TAP11 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR11_1 TAP11 TAP12 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR11_2 TAP11 TAP12 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR12_1 TAP12 TAP13 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR12_2 TAP12 TAP13 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR13_1 TAP13 TAP14 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR13_2 TAP13 TAP14 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR14_1 TAP14 TAP15 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm
XR14_2 TAP14 TAP15 VSS sky130_fd_pr__res_high_po w=2.85 l=0.94 $ 250 Ohm

* TOP SEGMENT
* 125 Ohm less the 25 Ohm reference impedance: three 300 Ohm pieces in parallel
XRT1 TAP15 REFP VSS sky130_fd_pr__res_high_po w=2.85 l=1.38 $ 300 Ohm
XRT2 TAP15 REFP VSS sky130_fd_pr__res_high_po w=2.85 l=1.38 $ 300 Ohm
XRT3 TAP15 REFP VSS sky130_fd_pr__res_high_po w=2.85 l=1.38 $ 300 Ohm

.ends ladder
