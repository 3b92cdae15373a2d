// Conversion controller of the citrine-flash ADC.

module citrine_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        PD,
  input  logic        FAST,
  input  logic [15:1] D,
  output logic        TRK,
  output logic        CMP,
  output logic        P1,
  output logic        P2,
  output logic        P3,
  output logic        LAT,
  output logic        LEGB,
  output logic        PDN,
  output logic [3:0]  CODE,
  output logic        VALID
);

  // POWER-DOWN AND RELEASE

  // PD and RST_N reach every flop through its asynchronous pin, so the
  // power-down state needs no CLK edge. Only the release is synchronised.
  // Every flop clears to 0, because the kit's flops with an asynchronous set
  // take about 0.5 ns longer from CLK to Q at the slow corner.
  logic clear_n;
  assign clear_n = RST_N & ~PD;

  logic [1:0] awake_sync;  // 0 = hold in power-down
  logic       asleep;

  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) awake_sync <= 2'b00;
    else          awake_sync <= {awake_sync[0], 1'b1};

  assign asleep = !awake_sync[1];

  // SLOT COUNTER

  logic [1:0] upcoming;  // slot that the next edge starts, s0 while down
  logic       starts_s0, starts_s1;

  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n)    upcoming <= 2'd0;
    else if (asleep) upcoming <= 2'd0;
    else             upcoming <= upcoming + 2'd1;

  // The slot starts are decoded one edge ahead into flops, because each
  // enables some 25 flops and the decode did not fit the period at the slow
  // corner. The slot after this edge is s3 while down or when s2 starts.
  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) begin
      starts_s0 <= 1'b0;
      starts_s1 <= 1'b0;
    end else begin
      starts_s0 <= awake_sync[0] && (asleep || upcoming == 2'd3);
      starts_s1 <= starts_s0;
    end

  // PHASES

  // LAT stays low in the first s0 after wake because the latch has
  // nothing to regenerate until the first conversion reaches s3.
  // LAT and PDN drive their ports alone, as those have no time to spare at
  // the slow corner, and the logic reads a copy of each.
  logic lat_copy, pdn_copy;

  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) begin
      TRK      <= 1'b0;
      CMP      <= 1'b0;
      LAT      <= 1'b0;
      lat_copy <= 1'b0;
      PDN      <= 1'b0;
      pdn_copy <= 1'b0;
      LEGB     <= 1'b0;
    end else if (asleep) begin
      TRK      <= 1'b0;
      CMP      <= 1'b0;
      LAT      <= 1'b0;
      lat_copy <= 1'b0;
      PDN      <= 1'b0;
      pdn_copy <= 1'b0;
      LEGB     <= 1'b0;
    end else begin
      TRK      <= upcoming == 2'd0;
      CMP      <= upcoming[1];
      LAT      <= upcoming == 2'd3 || (upcoming == 2'd0 && lat_copy);
      lat_copy <= upcoming == 2'd3 || (upcoming == 2'd0 && lat_copy);
      PDN      <= 1'b1;
      pdn_copy <= 1'b1;
      if (!pdn_copy) LEGB <= FAST;
    end

  // The feedback switches are closed in power-down. Their flops hold the
  // open state, so that they clear to 0 like the rest.
  logic p1_open, p2_open, p3_open;

  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) begin
      p1_open <= 1'b0;
      p2_open <= 1'b0;
      p3_open <= 1'b0;
    end else if (asleep) begin
      p1_open <= 1'b0;
      p2_open <= 1'b0;
      p3_open <= 1'b0;
    end else begin
      p1_open <= upcoming != 2'd0;
      p2_open <= upcoming[1];
      p3_open <= upcoming[1];
    end

  assign P1 = !p1_open;
  assign P2 = !p2_open;
  assign P3 = !p3_open;

  // CAPTURE PIPELINE

  // D is taken at s1, as LAT falls: the latches hold their decisions until
  // they reset, and at ss_cold D settles only about 0.55 ns before s0.
  // Each stage carries a flag that its code comes from a conversion that
  // ran whole after wake. LAT is high at an s1 edge only in that case.
  // The codes need no reset, because their flags have one, so they map to
  // the kit's enable flops.
  logic [15:1] captured, held;
  logic [3:0]  binary;
  logic        captured_ok, held_ok, binary_ok;
  logic [3:0]  ones;

  always_ff @(posedge CLK) begin
    if (starts_s1) captured <= D;
    if (starts_s0) begin
      held   <= captured;
      binary <= ones;
    end
  end

  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) begin
      captured_ok <= 1'b0;
      held_ok     <= 1'b0;
      binary_ok   <= 1'b0;
    end else begin
      if (starts_s1) captured_ok <= lat_copy;
      if (starts_s0) begin
        held_ok   <= captured_ok;
        binary_ok <= held_ok;
      end
    end

  // BUBBLE CORRECTION AND ENCODER

  logic [16:0] level;  // thermometer with t[0] = 1 and t[16] = 0
  logic [15:1] corrected;

  always_comb begin
    level = {1'b0, held, 1'b1};
    ones  = 4'd0;
    for (int k = 1; k <= 15; k++) begin
      corrected[k] = (level[k-1] & level[k]) | (level[k] & level[k+1]) | (level[k-1] & level[k+1]);
      ones         = ones + {3'd0, corrected[k]};
    end
  end

  // CODE AND STROBE

  // CODE follows every conversion that ran whole after wake, but VALID skips
  // the first three. The ladder is open in power-down, so its taps start at
  // REFP and settle through the string with a time constant of about 4 ns
  // (4.6 ns at ss_cold); the fourth conversion samples 32 ns after the string
  // closes, and its strobe comes at the seventh sample clock.
  localparam logic [1:0] UNSTROBED = 2'd3;

  logic [1:0] skipped;  // codes put out since wake without a strobe

  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) begin
      CODE    <= 4'd0;
      VALID   <= 1'b0;
      skipped <= 2'd0;
    end else begin
      VALID <= starts_s1 && binary_ok && skipped == UNSTROBED;
      if (starts_s1 && binary_ok) begin
        CODE <= binary;
        if (skipped != UNSTROBED) skipped <= skipped + 2'd1;
      end
    end

endmodule
