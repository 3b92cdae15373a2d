`timescale 1ps / 1ps

module citrine_reset_tb;

  // CONVERTERS
  // Case i holds PD at i[0] and runs CLK when i[1] is set. Every input stays
  // unknown for the first 10 ns, so each flop starts at X.
  localparam int CASES = 4;
  localparam int OUTPUTS = 18;  // 13 controller outputs, then the model's CODE and VALID

  real  vin = 0.9;
  logic clock = 1'bx;
  logic RST_N, FAST;
  logic [CASES-1:0] PD;
  int   checked = 0;
  int   unknown = 0;
  event check_now;
  string stage;

  function automatic string output_name(input int index);
    if (index < 8) return index == 0 ? "TRK" : index == 1 ? "CMP" : index == 2 ? "P1" : index == 3 ? "P2" :
                          index == 4 ? "P3" : index == 5 ? "LAT" : index == 6 ? "LEGB" : "PDN";
    if (index < 12) return $sformatf("CODE[%0d]", 11 - index);
    if (index == 12) return "VALID";
    if (index < 17) return $sformatf("model CODE[%0d]", 16 - index);
    return "model VALID";
  endfunction

  for (genvar i = 0; i < CASES; i++) begin : gen_case
    logic              clk;
    logic [3:0]        code;
    logic              valid;
    logic [OUTPUTS-1:0] levels;
    logic [OUTPUTS-1:0] seen_unknown = '0;

    assign clk = i[1] ? clock : 1'b0;

    citrine_adc dut (.VIN(vin), .CLK(clk), .RST_N(RST_N), .PD(PD[i]), .FAST(FAST), .CODE(code), .VALID(valid));

    assign levels = {dut.controller.TRK, dut.controller.CMP, dut.controller.P1, dut.controller.P2, dut.controller.P3,
                     dut.controller.LAT, dut.controller.LEGB, dut.controller.PDN, dut.controller.CODE,
                     dut.controller.VALID, code, valid};

    always @(check_now)
      for (int index = 0; index < OUTPUTS; index++)
        if (levels[OUTPUTS-1-index] !== 1'b0 && levels[OUTPUTS-1-index] !== 1'b1) begin
          $display("UNKNOWN %s, PD %0s, CLK %0s: %s is %b", stage, i[0] ? "high" : "low",
                   i[1] ? "running" : "stopped", output_name(index), levels[OUTPUTS-1-index]);
          seen_unknown[OUTPUTS-1-index] = 1'b1;
        end
  end

  always #1250 if (clock !== 1'bx) clock = !clock;

  task automatic check(input string name);
    stage = name;
    -> check_now;
    #1;
  endtask

  // RESET

  initial begin
    #10000;
    PD    = 4'b1010;
    FAST  = 1'b1;
    RST_N = 1'b0;
    clock = 1'b0;

    #50000 check("RST_N low");
    RST_N = 1'b1;
    #200000 check("200 ns after RST_N rose");
    PD = '0;
    #200000 check("200 ns after PD fell");

    checked = CASES * OUTPUTS;
    unknown = $countones(gen_case[0].seen_unknown) + $countones(gen_case[1].seen_unknown) +
              $countones(gen_case[2].seen_unknown) + $countones(gen_case[3].seen_unknown);
    $display("reset: %0d outputs checked, %0d unknown", checked, unknown);
    $finish;
  end

endmodule
