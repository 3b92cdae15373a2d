.subckt slice_loaded VIN VREF TRKN TRKP CMP P1 P2 P3 LAT LEGB PDN D VDD VSS
XS VIN VREF TRKN TRKP CMP P1 P2 P3 LAT LEGB PDN D VDD VSS slice

* LOADS OF THE DRAWN SLICE
* The schematic converter runs on this wrapper, with the wire and plate capacitance that make layout
* extracts from the drawn slice at tt, reached by the flattened net names. Each net's total goes to
* ground except its largest couplings: each stage's input to its own output, whose charge the stage
* gain multiplies, and the plate to stage 1's input, which adds to C1. Junctions are already on the
* schematic's devices.
CPL XS.PLATE VSS 18.4f
CPG1 XS.PLATE XS.XAMP.G1 4.8f
CG1 XS.XAMP.G1 VSS 17.8f
CGO1 XS.XAMP.G1 XS.XAMP.O1 4.9f
CO1 XS.XAMP.O1 VSS 27.7f
CG2 XS.XAMP.G2 VSS 21.9f
CGO2 XS.XAMP.G2 XS.XAMP.O2 3.8f
CO2 XS.XAMP.O2 VSS 24.0f
CG3 XS.XAMP.G3 VSS 20.9f
CGO3 XS.XAMP.G3 XS.X3 4.3f
CX3 XS.X3 VSS 18.0f
CP1L XS.P1L VSS 19.5f
CP3L XS.P3L VSS 53.8f
CP2B XS.P2B VSS 6.5f
CP2D XS.P2D VSS 8.5f
CCM XS.CMPL VSS 27.6f
CREF XS.XLAT.REF VSS 10.3f
CLATB XS.XLAT.LATB VSS 14.0f
CTAIL XS.XLAT.TAIL VSS 10.8f
CSA XS.XLAT.SA VSS 9.8f
CSB XS.XLAT.SB VSS 9.3f
CQA XS.XLAT.QA VSS 15.1f
CQB XS.XLAT.QB VSS 15.7f
CWD D VSS 5.5f

.ends slice_loaded
