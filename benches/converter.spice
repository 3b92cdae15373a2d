* CONVERTER AND ITS SURROUNDINGS
* The including deck drives vin_src, pd_src, fast_src, slow_src (clock select) and clken_src.
* The controller runs as RTL through d_cosim.

* With any XSPICE device present ngspice lowers trtol to 1 for the whole circuit. xtrtol = 2 keeps
* transitions 4 and 12 within 0.05 mV of the trtol 1 result and saves about a fifth of the time;
* 4 moved transition 4 by 0.5 mV and 7 by 0.9 to 1.3 mV (0.5 mV steps, tt).
.options xtrtol=2

.include benches/converter_analog.spice
.include benches/controller.spice

XCTRL clk rst_n pd fast d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ trk cmp p1 p2 p3 lat legb pdn code0 code1 code2 code3 valid controller
