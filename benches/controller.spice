.subckt controller CLK RST_N PD FAST D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ TRK CMP P1 P2 P3 LAT LEGB PDN CODE0 CODE1 CODE2 CODE3 VALID

* OUTPUT TIMING
* sky130_fd_sc_hd__dfrtp_1, CLK to Q at 50 ps clock slew and 10 fF (a buf_8 input and some wire),
* interpolated from the kit Liberty:
*   sky130_fd_sc_hd__tt_025C_1v80.lib   rise 365 ps, fall 394 ps, slew 103 ps rising, 73 ps falling
*   sky130_fd_sc_hd__ss_n40C_1v60.lib   rise 747 ps, fall 805 ps, slew 199 ps rising, 115 ps falling
*   sky130_fd_sc_hd__ss_n40C_1v76.lib   rise 559 ps, fall 602 ps, slew 154 ps rising, 92 ps falling
*   sky130_fd_sc_hd__ff_100C_1v65.lib   rise 309 ps, fall 330 ps, slew 91 ps rising, 69 ps falling
*   sky130_fd_sc_hd__ff_100C_1v95.lib   rise 248 ps, fall 267 ps, slew 76 ps rising, 60 ps falling
* The process comes from the kit's oxide parameter, which moves by +0.15 nm at ss and -0.15 nm at
* ff and has no mismatch term. Within ss and ff the delay is interpolated in vdd between the two
* Liberty supplies and held at the nearer one outside them; tt has one Liberty supply. A .param
* cannot read the temperature, so ss takes the -40 C tables and ff the 100 C ones.
.param slow_process = {sw_tox_lv_corner > 4.2n ? 1 : 0}
.param fast_process = {sw_tox_lv_corner < 4.1n ? 1 : 0}
.param ss_weight = {min(max((vdd - 1.60) / 0.16, 0), 1)}
.param ff_weight = {min(max((vdd - 1.65) / 0.30, 0), 1)}
.param clock_to_rise = {slow_process ? 747p - 188p * ss_weight : fast_process ? 309p - 61p * ff_weight : 365p}
.param clock_to_fall = {slow_process ? 805p - 203p * ss_weight : fast_process ? 330p - 63p * ff_weight : 394p}
.param rise_ramp = {(slow_process ? 199p - 45p * ss_weight : fast_process ? 91p - 15p * ff_weight : 103p) / 0.6}
.param fall_ramp = {(slow_process ? 115p - 23p * ss_weight : fast_process ? 69p - 9p * ff_weight : 73p) / 0.6}

* The Liberty slews are 20 to 80 %, while the bridge ramps run 0 to 100 %.
* The buffer delays take off the input bridge, the cosim step and half the ramp,
* so that each output crosses vdd/2 at the Liberty delay after CLK does.
.param input_delay = 5p
.param cosim_delay = 1p
.param rise_delay = {clock_to_rise - input_delay - cosim_delay - rise_ramp / 2}
.param fall_delay = {clock_to_fall - input_delay - cosim_delay - fall_ramp / 2}

* INPUT BRIDGES
ainputs [CLK RST_N PD FAST D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15]
+ [clk_bit rst_n_bit pd_bit fast_bit d1_bit d2_bit d3_bit d4_bit d5_bit d6_bit d7_bit d8_bit d9_bit d10_bit d11_bit d12_bit d13_bit d14_bit d15_bit] input_bridge
.model input_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={input_delay} fall_delay={input_delay}

* RTL
acontroller [clk_bit rst_n_bit pd_bit fast_bit d1_bit d2_bit d3_bit d4_bit d5_bit d6_bit d7_bit d8_bit d9_bit d10_bit d11_bit d12_bit d13_bit d14_bit d15_bit]
+ [trk_bit cmp_bit p1_bit p2_bit p3_bit lat_bit legb_bit pdn_bit code0_bit code1_bit code2_bit code3_bit valid_bit] rtl
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/citrine_ctrl.vvp"] delay={cosim_delay}

* CLOCK TO OUTPUT
atrk_late trk_bit trk_late clock_to_output
acmp_late cmp_bit cmp_late clock_to_output
ap1_late p1_bit p1_late clock_to_output
ap2_late p2_bit p2_late clock_to_output
ap3_late p3_bit p3_late clock_to_output
alat_late lat_bit lat_late clock_to_output
alegb_late legb_bit legb_late clock_to_output
apdn_late pdn_bit pdn_late clock_to_output
acode0_late code0_bit code0_late clock_to_output
acode1_late code1_bit code1_late clock_to_output
acode2_late code2_bit code2_late clock_to_output
acode3_late code3_bit code3_late clock_to_output
avalid_late valid_bit valid_late clock_to_output
.model clock_to_output d_buffer rise_delay={rise_delay} fall_delay={fall_delay}

* OUTPUT BRIDGES
aoutputs [trk_late cmp_late p1_late p2_late p3_late lat_late legb_late pdn_late code0_late code1_late code2_late code3_late valid_late]
+ [TRK CMP P1 P2 P3 LAT LEGB PDN CODE0 CODE1 CODE2 CODE3 VALID] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={rise_ramp} t_fall={fall_ramp}
.ends controller
