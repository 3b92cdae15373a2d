// Controller with one input and one output vector for ngspice's d_cosim.

`timescale 1ps / 1ps

module citrine_ctrl_cosim (
  input  wire [18:0] inputs,   // CLK RST_N PD FAST D1 .. D15, CLK is the MSB
  output wire [12:0] outputs   // TRK CMP P1 P2 P3 LAT LEGB PDN CODE0 .. CODE3 VALID
);

  wire [15:1] d_bits;
  wire [3:0]  code;

  // D1 is the first node after FAST
  genvar k;
  for (k = 1; k <= 15; k++) begin : gen_d
    assign d_bits[k] = inputs[15 - k];
  end

  citrine_ctrl controller (
    .CLK   (inputs[18]),
    .RST_N (inputs[17]),
    .PD    (inputs[16]),
    .FAST  (inputs[15]),
    .D     (d_bits),
    .TRK   (outputs[12]),
    .CMP   (outputs[11]),
    .P1    (outputs[10]),
    .P2    (outputs[9]),
    .P3    (outputs[8]),
    .LAT   (outputs[7]),
    .LEGB  (outputs[6]),
    .PDN   (outputs[5]),
    .CODE  (code),
    .VALID (outputs[0])
  );

  assign outputs[4:1] = {code[0], code[1], code[2], code[3]};

endmodule
