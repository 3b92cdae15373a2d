sweep: one fast-mode amplifier stage over beta ratio and channel length, into its next stage

* SUPPLY
VDD vdd 0 {vdd}

* SIZING
* Every point draws the same stage current at tt, the 139 uA of stage 2's own widths in fast mode,
* so the m = 1.87, L = 0.35 point is the cell. With --at resize=1 the deck rescales each point's
* nMOS width to the target and writes the widths to resized.txt in its run folder. Run that at tt
* alone, because the other corners must keep the tt widths.
.param resize=0 target=139u
.csparam resize={resize}
.csparam target={target}

* STAGE
* Legs A and B in the cell's 1:3 split, each with its own header (as wide as its pMOS) and
* footer (half its nMOS), both on. SW is the feedback switch's gate, DUM the dummy's.
.subckt stage G O SW DUM VDD wnmos=19.04 wpmos=9.52 lnmos=0.35 lpmos=0.18
.param wna={wnmos/4} wnb={3*wnmos/4} wpa={wpmos/4} wpb={3*wpmos/4} wfa={wnmos/8} wfb={3*wnmos/8}
XHA HA 0 VDD VDD sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={0.29*wpa} as={0.29*wpa} pd={2*wpa+0.58} ps={2*wpa+0.58}
XPA O G HA VDD sky130_fd_pr__pfet_01v8 w={wpa} l={lpmos} ad={0.29*wpa} as={0.29*wpa} pd={2*wpa+0.58} ps={2*wpa+0.58}
XNA O G FA 0 sky130_fd_pr__nfet_01v8_lvt w={wna} l={lnmos} ad={0.29*wna} as={0.29*wna} pd={2*wna+0.58} ps={2*wna+0.58}
XFA FA VDD 0 0 sky130_fd_pr__nfet_01v8 w={wfa} l=0.15 ad={0.29*wfa} as={0.29*wfa} pd={2*wfa+0.58} ps={2*wfa+0.58}
XHB HB 0 VDD VDD sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={0.29*wpb} as={0.29*wpb} pd={2*wpb+0.58} ps={2*wpb+0.58}
XPB O G HB VDD sky130_fd_pr__pfet_01v8 w={wpb} l={lpmos} ad={0.29*wpb} as={0.29*wpb} pd={2*wpb+0.58} ps={2*wpb+0.58}
XNB O G FB 0 sky130_fd_pr__nfet_01v8_lvt w={wnb} l={lnmos} ad={0.29*wnb} as={0.29*wnb} pd={2*wnb+0.58} ps={2*wnb+0.58}
XFB FB VDD 0 0 sky130_fd_pr__nfet_01v8 w={wfb} l=0.15 ad={0.29*wfb} as={0.29*wfb} pd={2*wfb+0.58} ps={2*wfb+0.58}
XS O SW G 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD G DUM G 0 sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
.ends stage

* SWEEP POINT
* The ratio is m of Fotouhi's eq. (12) with kn/kp = 3.4, which makes the cell's Wp = 0.5 Wn at
* 0.35/0.18 um read as m = 1.87.
.subckt point VDD ratio=1.87 lnmos=0.35 lpmos=0.18 wnmos=19.04
.param wpmos={3.4*wnmos*lpmos/(lnmos*ratio*ratio)}

* AUTO-ZERO COPY
XB BG BO VDD 0 VDD stage wnmos={wnmos} wpmos={wpmos} lnmos={lnmos} lpmos={lpmos}

* AMPLIFYING CHAIN
* Driver, stage under test, next stage and a tail, with every switch open. A 1 MH inductor from
* each output to its gate holds the stage at its trip point, so it is a short at DC and open in
* the 1 MHz to 100 GHz sweep. The driver is the source impedance, fed by a current into its gate.
* Each stage carries the drawn slice's loads on stage 2 (input 21.9 fF, output 24.0 fF, 3.8 fF
* between them) and a 150 fF coupling capacitor; the tail has no coupling capacitor.
IAC 0 G0 dc 0 ac 1u
L0 O0 G0 1e6
X0 G0 O0 0 VDD VDD stage wnmos={wnmos} wpmos={wpmos} lnmos={lnmos} lpmos={lpmos}
XC1 G1 O0 sky130_fd_pr__cap_mim_m3_1 w=16.96 l=4.24
CO0 O0 0 24.0f
L1 O1 G1 1e6
X1 G1 O1 0 VDD VDD stage wnmos={wnmos} wpmos={wpmos} lnmos={lnmos} lpmos={lpmos}
CG1 G1 0 21.9f
CGO1 G1 O1 3.8f
XC2 G2 O1 sky130_fd_pr__cap_mim_m3_1 w=16.96 l=4.24
CO1 O1 0 24.0f
L2 O2 G2 1e6
X2 G2 O2 0 VDD VDD stage wnmos={wnmos} wpmos={wpmos} lnmos={lnmos} lpmos={lpmos}
CG2 G2 0 21.9f
CGO2 G2 O2 3.8f
XC3 G3 O2 sky130_fd_pr__cap_mim_m3_1 w=16.96 l=4.24
CO2 O2 0 24.0f
L3 O3 G3 1e6
X3 G3 O3 0 VDD VDD stage wnmos={wnmos} wpmos={wpmos} lnmos={lnmos} lpmos={lpmos}
CG3 G3 0 21.9f
CGO3 G3 O3 3.8f
CO3 O3 0 24.0f
.ends point

* POINTS
* nMOS widths for the target current at tt, from a resize run
XM08L25 vdd point ratio=0.8 lnmos=0.25 lpmos=0.18 wnmos=6.26
XM10L25 vdd point ratio=1 lnmos=0.25 lpmos=0.18 wnmos=7.63
XM12L25 vdd point ratio=1.2 lnmos=0.25 lpmos=0.18 wnmos=9.16
XM14L25 vdd point ratio=1.4 lnmos=0.25 lpmos=0.18 wnmos=10.91
XM16L25 vdd point ratio=1.6 lnmos=0.25 lpmos=0.18 wnmos=12.83
XM19L25 vdd point ratio=1.87 lnmos=0.25 lpmos=0.18 wnmos=15.69
XM20L25 vdd point ratio=2 lnmos=0.25 lpmos=0.18 wnmos=17.19
XM22L25 vdd point ratio=2.2 lnmos=0.25 lpmos=0.18 wnmos=19.62
XM25L25 vdd point ratio=2.5 lnmos=0.25 lpmos=0.18 wnmos=23.57
XM30L25 vdd point ratio=3 lnmos=0.25 lpmos=0.18 wnmos=31.01
XM08L35 vdd point ratio=0.8 lnmos=0.35 lpmos=0.18 wnmos=7.37
XM10L35 vdd point ratio=1 lnmos=0.35 lpmos=0.18 wnmos=9.05
XM12L35 vdd point ratio=1.2 lnmos=0.35 lpmos=0.18 wnmos=11
XM14L35 vdd point ratio=1.4 lnmos=0.35 lpmos=0.18 wnmos=13.18
XM16L35 vdd point ratio=1.6 lnmos=0.35 lpmos=0.18 wnmos=15.58
XM19L35 vdd point ratio=1.87 lnmos=0.35 lpmos=0.18 wnmos=19.18
XM20L35 vdd point ratio=2 lnmos=0.35 lpmos=0.18 wnmos=21.05
XM22L35 vdd point ratio=2.2 lnmos=0.35 lpmos=0.18 wnmos=24.12
XM25L35 vdd point ratio=2.5 lnmos=0.35 lpmos=0.18 wnmos=29.14
XM30L35 vdd point ratio=3 lnmos=0.35 lpmos=0.18 wnmos=38.62
XM08L50 vdd point ratio=0.8 lnmos=0.5 lpmos=0.18 wnmos=9.41
XM10L50 vdd point ratio=1 lnmos=0.5 lpmos=0.18 wnmos=11.75
XM12L50 vdd point ratio=1.2 lnmos=0.5 lpmos=0.18 wnmos=14.38
XM14L50 vdd point ratio=1.4 lnmos=0.5 lpmos=0.18 wnmos=17.34
XM16L50 vdd point ratio=1.6 lnmos=0.5 lpmos=0.18 wnmos=20.59
XM19L50 vdd point ratio=1.87 lnmos=0.5 lpmos=0.18 wnmos=25.45
XM20L50 vdd point ratio=2 lnmos=0.5 lpmos=0.18 wnmos=28
XM22L50 vdd point ratio=2.2 lnmos=0.5 lpmos=0.18 wnmos=32.21
XM25L50 vdd point ratio=2.5 lnmos=0.5 lpmos=0.18 wnmos=39.09
XM30L50 vdd point ratio=3 lnmos=0.5 lpmos=0.18 wnmos=52.01

.control
set num_threads=1
set points = ( m08l25 m10l25 m12l25 m14l25 m16l25 m19l25 m20l25 m22l25 m25l25 m30l25 m08l35 m10l35 m12l35 m14l35 m16l35 m19l35 m20l35 m22l35 m25l35 m30l35 m08l50 m10l50 m12l50 m14l50 m16l50 m19l50 m20l50 m22l50 m25l50 m30l50 )
op
set dcplot = $curplot

* SIZING RUN
if resize = 1
  foreach point $points
    let wn = @m.x{$point}.xb.xna.msky130_fd_pr__nfet_01v8_lvt[w]
    let current = @m.x{$point}.xb.xna.msky130_fd_pr__nfet_01v8_lvt[id] + @m.x{$point}.xb.xnb.msky130_fd_pr__nfet_01v8_lvt[id]
    let width = floor(4*wn*1e6*target/current*100 + 0.5)/100
    echo $point $&width >> resized.txt
  end
end

* GAIN AND DELAY
* A1 and Av are read at 1 MHz, two decades below the stage's own pole. Td = 1/(2 pi f3) is r0 C1
* of Fotouhi's eq. (16) with every capacitance of the real load in it.
ac dec 40 1e6 1e11
set acplot = $curplot
echo point m L V1 A1 Av Td overdrive current > sweep.dat
let index = 0
foreach point $points

  * TRIP POINT, SWITCH AND CURRENT
  setplot $dcplot
  let v1 = v(x{$point}.bg)
  let overdrive = @m.x{$point}.xb.xs.msky130_fd_pr__nfet_01v8[vgs] - @m.x{$point}.xb.xs.msky130_fd_pr__nfet_01v8[vth]
  let current_ua = (@m.x{$point}.xb.xna.msky130_fd_pr__nfet_01v8_lvt[id] + @m.x{$point}.xb.xnb.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
  let wn = @m.x{$point}.xb.xna.msky130_fd_pr__nfet_01v8_lvt[w]
  let ln = @m.x{$point}.xb.xna.msky130_fd_pr__nfet_01v8_lvt[l]
  let wp = @m.x{$point}.xb.xpa.msky130_fd_pr__pfet_01v8[w]
  let lp = @m.x{$point}.xb.xpa.msky130_fd_pr__pfet_01v8[l]
  let ratio = sqrt(3.4*(wn/ln)/(wp/lp))
  let l_um = ln*1e6
  set dc = "$&ratio $&l_um $&v1"
  set switch = "$&overdrive $&current_ua"

  * GAIN AND DELAY
  setplot $acplot
  let h = mag(v(x{$point}.o1)/v(x{$point}.g1))
  let k = mag(v(x{$point}.g2)/v(x{$point}.g1))
  let a1 = h[0]
  let av = k[0]
  let level = a1/sqrt(2)
  * A failed measure keeps its old value, so f3 is cleared first and a miss reads as a negative Td.
  let f3 = -1
  meas ac f3 when h=$&level fall=1
  let td_ns = 1e9/(2*pi*f3)
  let index = index + 1
  echo $&index $dc $&a1 $&av $&td_ns $switch >> sweep.dat
end
rusage time
.endc
.end
