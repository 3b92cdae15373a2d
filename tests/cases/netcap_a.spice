* slice, written by tests/cases/make_cases.tcl
.subckt slice VIN TRKP LAT VDD VSS
C0 xamp_g1 VSS 10e-15
C1 xamp_g1 xamp_o1 0.3f
C2 xamp_g1 VDD 2e-15
C3 xamp_o1 VSS 20e-15
C4 VDD xamp_o1 5fF
C5 xamp_o2 xamp_o1 0.4e-15
C6 xamp_g2 VSS 16e-15
C7 xamp_g2 xamp_o2 0.35e-15
C8 xamp_o2 xamp_g2 0.25e-15
C9 xamp_o2 VSS 70e-15
C10 xamp_o2 x3 0.2e-15
C11 x3 xamp_g3 0.1e-15
C12 x3 VSS 3.5e-15
C13 plate VSS 40e-15
C14 plate xamp_g1 9e-15
C15 xamp_g3 VSS 9e-15
C16 VSS xamp_g3 4e-15
C17 p1l VSS 12e-15
C18 p1l VDD 13e-15
C19 p3l VSS 20e-15
C20 p3l xamp_g3 11e-15
C21 LAT xlat_ref 0.15e-15
C22 xlat_sa LAT 0.05e-15
C23 LAT xlat_sb 0.1e-15
C24 xlat_latb xlat_ref 0.02e-15
C25 xlat_latb xlat_sa 0.03e-15
C26 xlat_sb xlat_latb 0.25e-15
X0 xamp_o1 xamp_g1 VSS VSS sky130_fd_pr__nfet_01v8 ad=2 pd=5 as=7 ps=11 w=1 l=0.15
X1 VDD xamp_g2 xamp_o2 VDD sky130_fd_pr__pfet_01v8 ad=9 pd=13 as=3
+ ps=4 w=2 l=0.15
X2 x3 xamp_g3 x3 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=1 l=0.35
X3 xamp_g1 plate sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 plate TRKP VIN VDD sky130_fd_pr__pfet_01v8_lvt ad=2 pd=6 as=2 ps=6 w=2 l=0.35
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=9 ps=20 w=0.42 l=0.15
.ends slice
