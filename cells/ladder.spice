.subckt ladder REFP REFN PDN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VDD VSS

* Each tap carries 4.4 pF, so that the input plates draw their charge from it when CMP closes
* instead of through the string. The tap next to the input then dips about 2 mV instead of 46 mV,
* under the 5 mV at which stage 3 rails the wrong way. What is left at LAT is the string's slow
* tail, R C / pi^2 = 4 ns, about 2.4 mV at taps 4 and 12 at ss_cold by a linear model (3 mV with
* 2.95 pF a tap). A stiffer string would narrow the window of reference impedance that the end
* segments are trimmed for.

* POWER-DOWN SWITCH
* nMOS at the REFN end, where it sees VDD - 0.5 V of VGS. Neither it nor the reference tracks
* res_high_po, and its resistance follows the supply, so it is made wide enough that its spread
* over process, supply and temperature stays under 1 Ohm of the 37.5 Ohm bottom segment.
XMSW BOT PDN REFN VSS sky130_fd_pr__nfet_01v8_lvt w=640 l=0.15 nf=128 ad=92.8 as=94.25 pd=37.12 ps=48.14 $ 1.7 Ohm at tt

* BOTTOM SEGMENT
* 37.5 Ohm less the 5 Ohm reference and the switch, in pieces close to the inner ones in length
XRB1 BOT TAP1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.43 $ 154 Ohm, five in parallel
XRB2 BOT TAP1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.43 $ 154 Ohm, five in parallel
XRB3 BOT TAP1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.43 $ 154 Ohm, five in parallel
XRB4 BOT TAP1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.43 $ 154 Ohm, five in parallel
XRB5 BOT TAP1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.43 $ 154 Ohm, five in parallel

* INNER SEGMENTS
* 37.5 Ohm each, four 150 Ohm pieces in parallel
XR1_1 TAP1 TAP2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR1_2 TAP1 TAP2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR1_3 TAP1 TAP2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR1_4 TAP1 TAP2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR2_1 TAP2 TAP3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR2_2 TAP2 TAP3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR2_3 TAP2 TAP3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR2_4 TAP2 TAP3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR3_1 TAP3 TAP4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR3_2 TAP3 TAP4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR3_3 TAP3 TAP4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR3_4 TAP3 TAP4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR4_1 TAP4 TAP5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR4_2 TAP4 TAP5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR4_3 TAP4 TAP5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR4_4 TAP4 TAP5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR5_1 TAP5 TAP6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR5_2 TAP5 TAP6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR5_3 TAP5 TAP6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR5_4 TAP5 TAP6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR6_1 TAP6 TAP7 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR6_2 TAP6 TAP7 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR6_3 TAP6 TAP7 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR6_4 TAP6 TAP7 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR7_1 TAP7 TAP8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR7_2 TAP7 TAP8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR7_3 TAP7 TAP8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR7_4 TAP7 TAP8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR8_1 TAP8 TAP9 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR8_2 TAP8 TAP9 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR8_3 TAP8 TAP9 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR8_4 TAP8 TAP9 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR9_1 TAP9 TAP10 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR9_2 TAP9 TAP10 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR9_3 TAP9 TAP10 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR9_4 TAP9 TAP10 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR10_1 TAP10 TAP11 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR10_2 TAP10 TAP11 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR10_3 TAP10 TAP11 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR10_4 TAP10 TAP11 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR11_1 TAP11 TAP12 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR11_2 TAP11 TAP12 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR11_3 TAP11 TAP12 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR11_4 TAP11 TAP12 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR12_1 TAP12 TAP13 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR12_2 TAP12 TAP13 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR12_3 TAP12 TAP13 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR12_4 TAP12 TAP13 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR13_1 TAP13 TAP14 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR13_2 TAP13 TAP14 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR13_3 TAP13 TAP14 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR13_4 TAP13 TAP14 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR14_1 TAP14 TAP15 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR14_2 TAP14 TAP15 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR14_3 TAP14 TAP15 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm
XR14_4 TAP14 TAP15 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm

* TOP SEGMENT
* 37.5 Ohm less the 5 Ohm reference
XRT1 TAP15 REFP VSS sky130_fd_pr__res_high_po w=5.73 l=1.585 $ 162.5 Ohm, five in parallel
XRT2 TAP15 REFP VSS sky130_fd_pr__res_high_po w=5.73 l=1.585 $ 162.5 Ohm, five in parallel
XRT3 TAP15 REFP VSS sky130_fd_pr__res_high_po w=5.73 l=1.585 $ 162.5 Ohm, five in parallel
XRT4 TAP15 REFP VSS sky130_fd_pr__res_high_po w=5.73 l=1.585 $ 162.5 Ohm, five in parallel
XRT5 TAP15 REFP VSS sky130_fd_pr__res_high_po w=5.73 l=1.585 $ 162.5 Ohm, five in parallel

* TAP DECOUPLING
* three 27 um squares a tap, 4.4 pF, top plate on the tap; 40 ns of R C with the string
XCT1A TAP1 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT1B TAP1 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT1C TAP1 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT2A TAP2 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT2B TAP2 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT2C TAP2 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT3A TAP3 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT3B TAP3 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT3C TAP3 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT4A TAP4 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT4B TAP4 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT4C TAP4 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT5A TAP5 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT5B TAP5 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT5C TAP5 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT6A TAP6 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT6B TAP6 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT6C TAP6 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT7A TAP7 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT7B TAP7 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT7C TAP7 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT8A TAP8 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT8B TAP8 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT8C TAP8 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT9A TAP9 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT9B TAP9 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT9C TAP9 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT10A TAP10 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT10B TAP10 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT10C TAP10 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT11A TAP11 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT11B TAP11 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT11C TAP11 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT12A TAP12 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT12B TAP12 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT12C TAP12 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT13A TAP13 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT13B TAP13 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT13C TAP13 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT14A TAP14 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT14B TAP14 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT14C TAP14 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT15A TAP15 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT15B TAP15 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
XCT15C TAP15 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF

.ends ladder
