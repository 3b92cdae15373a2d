/* Written by hand in the form of Yosys's write_verilog -noattr */

module counter(CLK, RST_N, LOAD, COUNT, DONE, EXTRA);
  wire _0_;
  wire _1_;
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input [2:1] LOAD;
  wire [2:1] LOAD;
  output [1:0] COUNT;
  wire [1:0] COUNT;
  output DONE;
  wire DONE;
  output EXTRA;
  wire EXTRA;
  wire [3:0] \state.bits ;
  wire low;
  wire count0;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(LOAD[1]),
    .B(\state.bits [2]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(_0_)
    .Y(_1_)
  );
  sky130_fd_sc_hd__dfrtp_1 _4_ (
    .CLK(CLK),
    .D(_1_),
    .Q(COUNT[0]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _5_ (
    .CLK(CLK),
    .D(LOAD[2]),
    .Q(\state.bits [2]),
    .RESET_B(RST_N)
  );
  // the tie cell's HI pin is left open
  sky130_fd_sc_hd__conb_1 _6_ (
    .HI(),
    .LO(low)
  );
  sky130_fd_sc_hd__inv_1 _9_ (
    .A(_1_),
    .Y(\state.bits [3])
  );
  sky130_fd_sc_hd__inv_1 _10_ (
    .A(\state.bits [3]),
    .Y(count0)
  );
  sky130_fd_sc_hd__nand2_1 _7_ (
    .A(low),
    .B(count0),
    .Y(DONE)
  );
  sky130_fd_sc_hd__buf_4 _8_ (
    .A(DONE),
    .X(EXTRA)
  );
  assign COUNT[1] = \state.bits [2];
endmodule
