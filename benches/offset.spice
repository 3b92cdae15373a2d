.include benches/slice_bench.spice
.csparam tread={start+2*slot+2n}

.control
set num_threads=1
option chgtol=1e-16 reltol=1e-4 bypass=0
save v(d)
set vref = 0.9
set lo = 0.88
set hi = 0.92

* BRACKET
* Both ends must decide as expected, or the trip point lies outside the window and the run fails.
alter vvin dc = $lo
tran 10p $&tread
meas tran dlo find v(d) at=$&tread
set dlo = "$&dlo"
alter vvin dc = $hi
tran 10p $&tread
meas tran dhi find v(d) at=$&tread
if ($dlo > 0.9) or (dhi < 0.9)
  echo trip point outside +/-20 mV
  quit 1
end

* BISECTION
repeat 10
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vvin dc = $mid
  tran 10p $&tread
  meas tran dmid find v(d) at=$&tread
  if dmid > 0.9
    set hi = $mid
  else
    set lo = $mid
  end
end

let offset_mv = (($lo + $hi)/2 - $vref)*1e3
print offset_mv
rusage time
.endc
