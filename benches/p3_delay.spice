.include benches/slice_bench.spice
.csparam half_vdd={vdd/2}

.control
set num_threads=1
option chgtol=1e-16 reltol=1e-4 bypass=0
save v(p2) v(xdut.p3l) v(xdut.cmpl) v(xdut.x3)

* TWO CONVERSIONS
* The input is far enough from VREF for stage 3 to reach a rail, so the second auto-zero starts
* from the worst case. P2 falls at 3 and 13 ns and rises at 8 ns.
alter vvin dc = 0.95
tran 10p 15.5n

* EDGES
* Every crossing starts at -1, because a failed meas leaves its vector as it was.
let p2_fall = -1
let p2_rise = -1
let p2_fall_next = -1
let p3l_fall = -1
let p3l_rise = -1
let p3l_fall_next = -1
let cmpl_rise = -1
meas tran p2_fall when v(p2)=$&half_vdd fall=1
meas tran p2_rise when v(p2)=$&half_vdd rise=1
meas tran p2_fall_next when v(p2)=$&half_vdd fall=2
meas tran p3l_fall when v(xdut.p3l)=$&half_vdd fall=1
meas tran p3l_rise when v(xdut.p3l)=$&half_vdd rise=1
meas tran p3l_fall_next when v(xdut.p3l)=$&half_vdd fall=2
meas tran cmpl_rise when v(xdut.cmpl)=$&half_vdd rise=1
if (p2_fall < 0) or (p2_rise < 0) or (p2_fall_next < 0) or (p3l_fall < 0) or (p3l_rise < 0) or (p3l_fall_next < 0) or (cmpl_rise < 0)
  echo crossing missing on P2 or P3L or CMPL
  quit 1
end

* AUTO-ZERO
* Stage 3's output as P2 falls, in the second conversion against the first, which starts from the
* operating point. Stages 2 and 3 are both still closed there.
meas tran x3_first find v(xdut.x3) at=$&p2_fall
meas tran x3_next find v(xdut.x3) at=$&p2_fall_next

let p3_delay_ns = (p3l_fall - p2_fall)*1e9
let p3_rise_delay_ns = (p3l_rise - p2_rise)*1e9
let cmpl_after_p3l_ns = (cmpl_rise - p3l_fall)*1e9
let az_error_mv = (x3_next - x3_first)*1e3
print p3_delay_ns p3_rise_delay_ns cmpl_after_p3l_ns az_error_mv
rusage time
.endc
