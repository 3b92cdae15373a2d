.subckt slice_loaded VIN VREF TRKN TRKP CMP P1 P2 P3 LAT LEGB PDN D VDD VSS
XS VIN VREF TRKN TRKP CMP P1 P2 P3 LAT LEGB PDN D VDD VSS slice

* ESTIMATED LOADS
* The schematic converter runs on this wrapper until it runs on the extracted slices. The plates
* and wires sit on nets inside the slice, reached by their flattened names.
CBP1 XS.PLATE VSS 15f $ C1 bottom plate, 15% of 100 fF
CBP2 XS.XAMP.O1 VSS 7.5f $ C2 bottom plate
CBP3 XS.XAMP.O2 VSS 7.5f $ C3 bottom plate
CWP XS.PLATE VSS 2f
CWO1 XS.XAMP.O1 VSS 2f
CWO2 XS.XAMP.O2 VSS 2f
CWX3 XS.X3 VSS 2f
CWP1 XS.P1L VSS 2f
CWP3 XS.P3L VSS 2f
CWCM XS.CMPL VSS 2f

.ends slice_loaded
