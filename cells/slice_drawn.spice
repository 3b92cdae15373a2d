.subckt slice_loaded VIN VREF TRKN TRKP CMP P1 P2 P3 LAT LEGB PDN D VDD VSS
* The converter instantiates slice_loaded. On the extracted slice the wrapper adds no load, because the
* extraction carries the wires and plates.
XS VIN VREF TRKN TRKP CMP P1 P2 P3 LAT LEGB PDN D VDD VSS slice
.ends slice_loaded
