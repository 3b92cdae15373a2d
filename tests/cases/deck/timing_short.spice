.subckt controller CLK
.param clock_to_rise = 365p
.param clock_to_fall = 394p
.param rise_ramp = {103p / 0.6}
.ends controller
