.subckt adc_core VIN REFP REFN TRK CMP P1 P2 P3 LAT LEGB PDN D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VSS

* PHASE BUFFERS
* One kit buffer a phase at the edge of the array, then the trunk wire to the first slice.
* Each slice carries its own share of the run along the array.
XBUF_TRK TRK VSS VSS VDD VDD TRK_BUF sky130_fd_sc_hd__buf_8
XBUF_CMP CMP VSS VSS VDD VDD CMP_BUF sky130_fd_sc_hd__buf_8
XBUF_P1 P1 VSS VSS VDD VDD P1_BUF sky130_fd_sc_hd__buf_8
XBUF_P2 P2 VSS VSS VDD VDD P2_BUF sky130_fd_sc_hd__buf_8
XBUF_P3 P3 VSS VSS VDD VDD P3_BUF sky130_fd_sc_hd__buf_8
XBUF_LAT LAT VSS VSS VDD VDD LAT_BUF sky130_fd_sc_hd__buf_8
XBUF_LEGB LEGB VSS VSS VDD VDD LEGB_BUF sky130_fd_sc_hd__buf_8
XBUF_PDN PDN VSS VSS VDD VDD PDN_BUF sky130_fd_sc_hd__buf_8

* TRUNK WIRES
* 60 um of met2 from each buffer to the array
RW_TRK TRK_BUF TRK_ARR 55
CW_TRK TRK_ARR VSS 12f
RW_CMP CMP_BUF CMP_ARR 55
CW_CMP CMP_ARR VSS 12f
RW_P1 P1_BUF P1_ARR 55
CW_P1 P1_ARR VSS 12f
RW_P2 P2_BUF P2_ARR 55
CW_P2 P2_ARR VSS 12f
RW_P3 P3_BUF P3_ARR 55
CW_P3 P3_ARR VSS 12f
RW_LAT LAT_BUF LAT_ARR 55
CW_LAT LAT_ARR VSS 12f
RW_LEGB LEGB_BUF LEGB_ARR 55
CW_LEGB LEGB_ARR VSS 12f
RW_PDN PDN_BUF PDN_ARR 55
CW_PDN PDN_ARR VSS 12f

* LADDER
XLADDER REFP REFN PDN_ARR TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VDD VSS ladder

* TAP WIRES
* 40 um of met1 from each tap to its slice
RT1 TAP1 VREF1 10
CT1 VREF1 VSS 6f
RT2 TAP2 VREF2 10
CT2 VREF2 VSS 6f
RT3 TAP3 VREF3 10
CT3 VREF3 VSS 6f
RT4 TAP4 VREF4 10
CT4 VREF4 VSS 6f
RT5 TAP5 VREF5 10
CT5 VREF5 VSS 6f
RT6 TAP6 VREF6 10
CT6 VREF6 VSS 6f
RT7 TAP7 VREF7 10
CT7 VREF7 VSS 6f
RT8 TAP8 VREF8 10
CT8 VREF8 VSS 6f
RT9 TAP9 VREF9 10
CT9 VREF9 VSS 6f
RT10 TAP10 VREF10 10
CT10 VREF10 VSS 6f
RT11 TAP11 VREF11 10
CT11 VREF11 VSS 6f
RT12 TAP12 VREF12 10
CT12 VREF12 VSS 6f
RT13 TAP13 VREF13 10
CT13 VREF13 VSS 6f
RT14 TAP14 VREF14 10
CT14 VREF14 VSS 6f
RT15 TAP15 VREF15 10
CT15 VREF15 VSS 6f

* SAMPLING GATE DRIVER
XTRKDRV VIN_ARR TRK_ARR CMP_ARR TRKN TRKP VDD VSS trk_driver

* INPUT WIRE
* 80 um of wide met3 from the pin to the array
RW_VIN VIN VIN_ARR 4
CW_VIN VIN_ARR VSS 20f

* SLICES
XSLICE1 VIN_ARR VREF1 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D1 VDD VSS slice_loaded
XSLICE2 VIN_ARR VREF2 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D2 VDD VSS slice_loaded
XSLICE3 VIN_ARR VREF3 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D3 VDD VSS slice_loaded
XSLICE4 VIN_ARR VREF4 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D4 VDD VSS slice_loaded
XSLICE5 VIN_ARR VREF5 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D5 VDD VSS slice_loaded
XSLICE6 VIN_ARR VREF6 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D6 VDD VSS slice_loaded
XSLICE7 VIN_ARR VREF7 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D7 VDD VSS slice_loaded
XSLICE8 VIN_ARR VREF8 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D8 VDD VSS slice_loaded
XSLICE9 VIN_ARR VREF9 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D9 VDD VSS slice_loaded
XSLICE10 VIN_ARR VREF10 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D10 VDD VSS slice_loaded
XSLICE11 VIN_ARR VREF11 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D11 VDD VSS slice_loaded
XSLICE12 VIN_ARR VREF12 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D12 VDD VSS slice_loaded
XSLICE13 VIN_ARR VREF13 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D13 VDD VSS slice_loaded
XSLICE14 VIN_ARR VREF14 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D14 VDD VSS slice_loaded
XSLICE15 VIN_ARR VREF15 TRKN TRKP CMP_ARR P1_ARR P2_ARR P3_ARR LAT_ARR LEGB_ARR PDN_ARR D15 VDD VSS slice_loaded

* DECISION WIRES
* about 150 um of met2 from each latch to the controller
CD1 D1 VSS 30f
CD2 D2 VSS 30f
CD3 D3 VSS 30f
CD4 D4 VSS 30f
CD5 D5 VSS 30f
CD6 D6 VSS 30f
CD7 D7 VSS 30f
CD8 D8 VSS 30f
CD9 D9 VSS 30f
CD10 D10 VSS 30f
CD11 D11 VSS 30f
CD12 D12 VSS 30f
CD13 D13 VSS 30f
CD14 D14 VSS 30f
CD15 D15 VSS 30f

.ends adc_core
