.subckt sampler VIN VREF OUT TRKN TRKP CMP VDD VSS

* INPUT GATE
XNIN VIN TRKN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with XPIN at most 1.94 kOhm (0.95 V, ss_cold), under the 3 kOhm aim
XPIN VIN TRKP OUT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ shortest pfet_01v8_lvt with a model

* DUMMY GATE
* The dummies are a little over half size because more than half of the channel charge leaves toward the plate.
XNDUM OUT TRKP OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2.05 l=0.15 ad=0.595 as=0.595 pd=4.68 ps=4.68 $ half of XNIN, trimmed on the drawn slice
XPDUM OUT TRKN OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.35 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ over half of XPIN, set by sampler_step

* REFERENCE GATE
XNREF VREF CMP OUT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same span of taps as the input gate
XPREF VREF CMPB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XPIN

* CMP COMPLEMENT
XNINV CMPB CMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the XPREF gate alone; falls within about 0.2 ns of CMPL's rise at ss_cold, drawn
XPINV CMPB CMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XNINV for a balanced trip point

.ends sampler
