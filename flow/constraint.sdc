current_design citrine_ctrl
source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 2.5 [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# CLK comes from the receiver's clock gate, D from the latches' output inverters over about
# 150 um of met2. Each phase drives one sky130_fd_sc_hd__buf_8 (7.0 fF at A in the kit Liberty)
# and some wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__dlclkp_1 -pin GCLK [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {D[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {PD RST_N FAST}]
set_load 0.030 [get_ports {D[*]}]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]

# DECISIONS
# LAT rises at s3 and the latches hold D until LAT falls after s1, where D is taken. At ss_cold D
# crosses 1.32 ns after LAT reaches the slice, about 1.94 ns after the s3 edge (design failures,
# "Drawn latch too slow at ss_cold"). D cannot move sooner than LAT's own clock to output at the
# fast corner, whether LAT rises at s3 or falls after s1.
set_input_delay {*}$outside -max 2.0 [get_ports {D[*]}]
set_input_delay {*}$outside -min 0.2 [get_ports {D[*]}]
# D launched at s3 is taken two edges later at s1, so setup is checked there. Hold stays at the
# launch edge, since the next move of D (the reset as LAT falls) starts at the capturing edge.
set_multicycle_path -setup 2 -from [get_ports {D[*]}]
set_multicycle_path -hold 1 -from [get_ports {D[*]}]

# ENCODER
# held and binary are loaded only where starts_s0 is high, one edge in four, so the encoder
# between them has four periods. The first load after a release can come three edges after the
# last one, but then binary_ok is low and CODE never takes that binary.
set_multicycle_path -setup 4 -from [get_cells held*] -to [get_cells binary*]
set_multicycle_path -hold 3 -from [get_cells held*] -to [get_cells binary*]

# PHASES, CODE AND STROBE
# The benches time every phase at the clock to output of sky130_fd_sc_hd__dfrtp_1 into 10 fF,
# up to 0.81 ns at ss_n40C_1v60, so the phases are held to that. The receiver takes CODE and
# VALID at the next rising edge.
set phases [get_ports {TRK CMP P1 P2 P3 LAT LEGB PDN}]
set_output_delay {*}$outside -max 1.6 $phases
set_output_delay {*}$outside -min 0.0 $phases
set_output_delay {*}$outside -max 1.25 [get_ports {CODE[*] VALID}]
set_output_delay {*}$outside -min 0.0 [get_ports {CODE[*] VALID}]

# STATIC AND ASYNCHRONOUS INPUTS
# PD and RST_N clear every flop through its asynchronous pin. Until awake_sync has taken two CLK
# edges after the release, every flop but the synchroniser's first stage keeps its cleared state,
# so neither recovery nor removal needs timing.
set_false_path -from [get_ports {PD RST_N}]
# FAST is read only at the first CLK edge after a release and is held through the burst.
set_false_path -from [get_ports FAST]
