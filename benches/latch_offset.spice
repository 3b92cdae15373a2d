.include benches/slice_bench.spice
.csparam vdd_level={vdd}

* FORCED STAGE 3 OUTPUT
* X3 is driven through 5 Ohm, which overrides stage 3 (about 1/gm while auto-zeroed). The kick that LAT
* puts on X3 is therefore not seen, while REF, SA and SB stay free.
VX3 x3_src 0 0.65
RX3 x3_src xdut.x3 5

.control
set num_threads=1
option chgtol=1e-16 reltol=1e-4 bypass=0
save v(d) v(xdut.xlat.ref)

* HELD PHASES
* P1, P2 and P3 stay high, so stage 3 is auto-zeroed and cannot amplify. TRK stays high and CMP low,
* so the sampler tracks VIN and no gate edge reaches the slice. LAT rises at 1 ns from the operating
* point. D is read 8 ns after LAT, not 2 ns as in a conversion, so that the figure is the latch's
* offset and not its speed near the flip.
alter @vtrk[pulse] = [ $&vdd_level $&vdd_level 20n 50p 50p 10n 20n ]
alter @vp1[pulse] = [ $&vdd_level $&vdd_level 20n 50p 50p 10n 20n ]
alter @vp2[pulse] = [ $&vdd_level $&vdd_level 20n 50p 50p 10n 20n ]
alter @vp3[pulse] = [ $&vdd_level $&vdd_level 20n 50p 50p 10n 20n ]
alter @vcmp[pulse] = [ 0 0 20n 50p 50p 10n 20n ]
alter @vlat[pulse] = [ 0 $&vdd_level 1n 50p 50p 20n 40n ]

* SETTLED REFERENCE
* REF must be flat before LAT rises, or the operating point was not found and the run fails.
tran 10p 1n
meas tran ref_early find v(xdut.xlat.ref) at=0.5n
meas tran ref_settled find v(xdut.xlat.ref) at=1n
if abs(ref_settled - ref_early) > 0.1m
  echo REF still moving before LAT
  quit 1
end
set ref = "$&ref_settled"

* BRACKET
* Both ends must decide as expected, or the flip lies outside the window and the run fails.
set lo = -0.3
set hi = 0.3
let x3 = $ref + $lo
alter vx3 dc = $&x3
tran 10p 9n
meas tran dlo find v(d) at=9n
set dlo = "$&dlo"
let x3 = $ref + $hi
alter vx3 dc = $&x3
tran 10p 9n
meas tran dhi find v(d) at=9n
if ($dlo > $&vdd_level/2) or (dhi < $&vdd_level/2)
  echo decision outside +/-300 mV of REF
  quit 1
end

* BISECTION
repeat 12
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  let x3 = $ref + $mid
  alter vx3 dc = $&x3
  tran 10p 9n
  meas tran dmid find v(d) at=9n
  if dmid > $&vdd_level/2
    set hi = $mid
  else
    set lo = $mid
  end
end

let latch_offset_mv = ($lo + $hi)/2*1e3
let ref_v = $ref
print latch_offset_mv ref_v
rusage time
.endc
