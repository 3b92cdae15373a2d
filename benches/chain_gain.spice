.include benches/slice_bench.spice
.csparam half_vdd={vdd/2}

.control
set num_threads=1
option chgtol=1e-16 reltol=1e-4 bypass=0
save v(xdut.x3) v(lat)

* STAGE 3 AT LAT'S RISE
* Two inputs 1 mV either side of VREF. X3 is read where LAT crosses vdd/2, before the latch's own
* regeneration moves it.
alter vvin dc = 0.899
tran 10p 6n
meas tran tlow when v(lat)=$&half_vdd rise=1
meas tran xlow find v(xdut.x3) at=$&tlow
set xlow = "$&xlow"
set tlow = "$&tlow"
alter vvin dc = 0.901
tran 10p 6n
meas tran thigh when v(lat)=$&half_vdd rise=1
meas tran xhigh find v(xdut.x3) at=$&thigh

* A failed meas keeps its old value, so both LAT crossings must lie in the last half nanosecond
* and agree, or the run fails.
let tlow = $tlow
if (tlow < 5.5n) or (tlow > 6n) or (abs(thigh - tlow) > 10p)
  echo LAT crossings at $&tlow and $&thigh s, not both after 5.5 ns
  quit 1
end

let chain_gain = (xhigh - $xlow)/2e-3
let x3_low = $xlow
let x3_high = xhigh
print chain_gain x3_low x3_high
rusage time
.endc
