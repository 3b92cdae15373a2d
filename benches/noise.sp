noise: input-referred noise of one comparator slice, amplifying and at the release of stage 1

* ngspice has no periodic noise analysis and its devices are silent in transient, so these are
* estimates from .noise on two frozen states of the conversion. KLU breaks .noise, so the deck
* switches to the sparse solver.

* SUPPLY AND TAP
* Tap 8 of the 600 Ohm string seen from one slice: 150 Ohm, its 10 Ohm feed and 4.4 pF. Each
* frozen copy below has its own, so that their noise stays apart.
VDD vdd 0 {vdd}
VTAP tap_src 0 dc 0.9 ac 1
.subckt tap SOURCE VREF
RTAP SOURCE TAP 150
CTAP TAP 0 4.4p
RFEED TAP VREF 10
.ends tap

* SLICE, FROZEN
* The latch is held in reset. A 1 MH inductor from each stage output to its gate holds the stage at
* its trip point at DC and is open from 1 Hz up. Three states: amplifying (CMP high, every switch
* open), stage 1 released (its own switch closed, as just before P1 falls) and tracking (the input
* gate on and stage 1's switch closed, as just before TRK falls). The tap stands in for VIN there.
.subckt frozen VREF VDD P1 TRKN TRKP CMP
XSAMP VREF VREF PLATE TRKN TRKP CMP VDD 0 sampler
XAMP PLATE X3 P1 0 0 VDD VDD VDD 0 amp
XLAT X3 0 VDD D VDD 0 latch
L1 XAMP.O1 XAMP.G1 1e6
L2 XAMP.O2 XAMP.G2 1e6
L3 X3 XAMP.G3 1e6

* LOADS OF THE DRAWN SLICE
CPL PLATE 0 18.4f
CPG1 PLATE XAMP.G1 4.8f
CG1 XAMP.G1 0 17.8f
CGO1 XAMP.G1 XAMP.O1 4.9f
CO1 XAMP.O1 0 27.7f
CG2 XAMP.G2 0 21.9f
CGO2 XAMP.G2 XAMP.O2 3.8f
CO2 XAMP.O2 0 24.0f
CG3 XAMP.G3 0 20.9f
CGO3 XAMP.G3 X3 4.3f
CX3 X3 0 18.0f
CD D 0 30f
.ends frozen

XTAP_OPEN tap_src vref tap
XOPEN vref vdd 0 0 vdd vdd frozen
XTAP_HELD tap_src vref_held tap
XHELD vref_held vdd vdd 0 vdd vdd frozen
XTAP_TRACK tap_src vref_track tap
XTRACK vref_track vdd vdd vdd 0 0 frozen

.control
set num_threads=1
option sparse

* AMPLIFYING
* The chain integrates for about one slot before LAT, so its noise bandwidth is taken as
* 1/(2 T) = 200 MHz in fast mode, on the spot density at 100 MHz (point 60 of the sweep).
noise v(xopen.x3) vtap dec 20 1e5 1e11
setplot noise1
let at = frequency[60]
if abs(at - 100e6) > 1e3
  echo noise sweep point 60 is not at 100 MHz
  quit 1
end
let spot = inoise_spectrum[60]
set spot = "$&spot"

* RELEASE OF STAGE 1
* With its own switch closed, G1 holds the noise of stage 1's loop, and P1's fall samples all of
* it onto C1. It is referred to the tap by the tap's gain to G1 at 10 MHz with the switch open.
noise v(xheld.xamp.g1) vtap dec 20 1e3 1e12
setplot noise4
set held_g1 = "$&onoise_total"

* SAMPLING
* TRK's fall holds the plate's noise with stage 1 still closed, so it reaches the input one to one.
noise v(xtrack.plate) vtap dec 20 1e3 1e12
setplot noise6
set plate = "$&onoise_total"

ac dec 10 1e6 1e8
let coupling = mag(v(xopen.xamp.g1)/v(vref))
meas ac coupling_10meg find coupling at=10e6

let density_nv = $spot*1e9
let amplifying_uv = $spot*sqrt(200e6)*1e6
let held_g1_uv = $held_g1*1e6
let release_uv = held_g1_uv/coupling_10meg
let sampling_uv = $plate*1e6
let total_uv = sqrt(amplifying_uv^2 + release_uv^2 + sampling_uv^2)
print density_nv amplifying_uv held_g1_uv coupling_10meg release_uv sampling_uv total_uv
rusage time
.endc
.end
