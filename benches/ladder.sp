citrine-flash ladder: tap voltages running and in power-down
.param pdn_level=1 rref=5

* SUPPLY AND REFERENCES
* The receiver's reference has 10 pF of decoupling at each pin, and its source impedance may lie
* anywhere from 3.5 to 5.5 Ohm. The end segments are trimmed for 5 Ohm.
VDD vdd 0 {vdd}
VREFP refp_src 0 1.3
RREFP refp_src refp {rref}
CREFP refp 0 10p
VREFN refn_src 0 0.5
RREFN refn_src refn {rref}
CREFN refn 0 10p
VPDN pdn_src 0 {pdn_level*vdd}
RPDN pdn_src pdn 50

XLADDER refp refn pdn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vdd 0 ladder

.control
set num_threads=1

* RUNNING
* Each tap against its ideal level 0.5 V + k LSB, at both ends of the reference impedance and at 5 Ohm
foreach tenths 35 55 50
  let rref = $tenths/10
  alterparam rref = $&rref
  reset
  op
  let worst = 0
  let k = 1
  while k < 16
    let error = abs(v(tap$&k) - (0.5 + 0.05*k))
    if error > worst
      let worst = error
    end
    let k = k + 1
  end
  set error_$tenths = "$&worst"
end
let string = -i(vrefp)
set string = "$&string"

* POWER-DOWN
alterparam pdn_level = 0
reset
op
let down_string_pa = -i(vrefp)*1e12
let down_tap1_v = v(tap1)
let tap_error_low_mv = $error_35*1e3
let tap_error_nominal_mv = $error_50*1e3
let tap_error_high_mv = $error_55*1e3
let tap_error_mv = max(tap_error_low_mv, max(tap_error_nominal_mv, tap_error_high_mv))
let string_ua = $string*1e6
print tap_error_mv tap_error_low_mv tap_error_nominal_mv tap_error_high_mv string_ua down_string_pa down_tap1_v
.endc
.end
