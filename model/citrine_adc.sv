// Real-number model of the citrine-flash converter around its controller.

`timescale 1ps / 1ps

module citrine_adc (
  input  real        VIN,
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       PD,
  input  logic       FAST,
  output logic [3:0] CODE,
  output logic       VALID
);

  logic        trk, cmp, p1, p2, p3, lat, legb, pdn;
  logic [15:1] decisions;

  citrine_front front (
    .VIN  (VIN),
    .TRK  (trk),
    .LAT  (lat),
    .LEGB (legb),
    .PDN  (pdn),
    .D    (decisions)
  );

  citrine_ctrl controller (
    .CLK   (CLK),
    .RST_N (RST_N),
    .PD    (PD),
    .FAST  (FAST),
    .D     (decisions),
    .TRK   (trk),
    .CMP   (cmp),
    .P1    (p1),
    .P2    (p2),
    .P3    (p3),
    .LAT   (lat),
    .LEGB  (legb),
    .PDN   (pdn),
    .CODE  (CODE),
    .VALID (VALID)
  );

endmodule
