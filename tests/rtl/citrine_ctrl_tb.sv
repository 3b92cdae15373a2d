`timescale 1ps / 1ps

module citrine_ctrl_tb;

  // DEVICE UNDER TEST

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        PD = 1'b0;
  logic        FAST = 1'b1;
  logic [15:1] D = '0;
  logic        TRK, CMP, P1, P2, P3, LAT, LEGB, PDN, VALID;
  logic [3:0]  CODE;

  citrine_ctrl dut (.*);

  // CASE BOOKKEEPING

  string case_name = "";
  int    case_errors;
  int    passed = 0;
  int    failed = 0;

  task automatic begin_case(input string name);
    case_name   = name;
    case_errors = 0;
  endtask

  task automatic end_case;
    if (case_errors == 0) begin
      passed++;
      $display("PASS  %s", case_name);
    end else begin
      failed++;
      $display("FAIL  %s (%0d errors)", case_name, case_errors);
    end
  endtask

  task automatic error(input string message);
    case_errors++;
    if (case_errors <= 5) $display("  %s: %s at %0t ps", case_name, message, $time);
  endtask

  // CLOCK

  int half_period = 1250;  // 400 MHz

  task automatic clock(input int edges);
    repeat (edges) begin
      #(half_period) CLK = 1'b1;
      #(half_period) CLK = 1'b0;
    end
  endtask

  // Rising edges since the last release, -1 while PD or RST_N holds the controller down
  int released_edges = -1;

  always @(PD or RST_N) released_edges = (PD || !RST_N) ? -1 : 0;

  // LATCH MODEL

  // The slices regenerate on LAT rise and reset on LAT fall. The model drives
  // D for each conversion and queues the code that CODE must show, with its
  // tolerance, the release edge at which CODE takes it and whether VALID
  // strobes it there. The first three codes after a release are not strobed.
  localparam int RAMP = 0, BUBBLE = 1, UNKNOWN_BIT = 2, LATE_BIT = 3, STEADY = 4;

  int          input_mode = RAMP;
  int          steady_code = 0;
  int          conversion_count = 0;
  int          bubble_case = 0;
  int          seed = 1;
  int          expected_codes[$];
  int          tolerances[$];
  int          update_edges[$];
  bit          strobed[$];
  int          wake_conversions = 0;
  logic [15:1] pattern;
  int          late_bit;

  function automatic logic [15:1] thermometer(input int code);
    logic [15:1] bits;
    for (int k = 1; k <= 15; k++) bits[k] = k <= code;
    return bits;
  endfunction

  // Bubble case n flips one bit that is not next to the transition. A
  // 3-input majority restores the code exactly when two or more correct bits
  // separate the bubble from the transition, and to one code when one does.
  task automatic next_bubble(output int code, output int position);
    forever begin
      code     = (bubble_case / 15) % 16;
      position = bubble_case % 15 + 1;
      bubble_case++;
      if (position != code && position != code + 1) return;
    end
  endtask

  always @(posedge LAT) begin
    int code, position, tolerance;

    tolerance = 0;
    late_bit  = 0;
    case (input_mode)
      RAMP: begin
        code    = conversion_count % 16;
        pattern = thermometer(code);
      end
      BUBBLE: begin
        next_bubble(code, position);
        pattern = thermometer(code);
        pattern[position] = !pattern[position];
        tolerance = position == code - 1 || position == code + 2;
      end
      UNKNOWN_BIT: begin
        code      = 1 + {$random(seed)} % 14;
        position  = code + {$random(seed)} % 2;
        pattern   = thermometer(code);
        pattern[position] = {$random(seed)} % 2;
        tolerance = 1;
      end
      LATE_BIT: begin
        code      = 1 + {$random(seed)} % 14;
        late_bit  = code + {$random(seed)} % 2;
        pattern   = thermometer(code);
        tolerance = 1;
      end
      default: begin
        code    = steady_code;
        pattern = thermometer(code);
      end
    endcase
    conversion_count++;

    expected_codes.push_back(code);
    tolerances.push_back(tolerance);
    update_edges.push_back(released_edges + 10);
    strobed.push_back(wake_conversions >= 3);
    wake_conversions++;

    #300 D = pattern;
    if (late_bit != 0) begin
      // The controller takes D at the second edge after LAT rises (s1)
      repeat (2) @(posedge CLK);
      #20 D[late_bit] = !D[late_bit];
    end
  end

  always @(negedge LAT) #300 D = '0;

  // EDGE CHECKER

  logic legb_expected = 1'b0;
  logic fast_at_edge;
  logic [3:0] code_held = 4'd0;
  int   strobes = 0;

  task automatic expect_level(input string name, input logic actual, input logic wanted);
    if (actual !== wanted)
      error($sformatf("%s is %b, not %b, at release edge %0d", name, actual, wanted, released_edges));
  endtask

  task automatic check_down_state;
    expect_level("TRK", TRK, 1'b0);
    expect_level("CMP", CMP, 1'b0);
    expect_level("P1", P1, 1'b1);
    expect_level("P2", P2, 1'b1);
    expect_level("P3", P3, 1'b1);
    expect_level("LAT", LAT, 1'b0);
    expect_level("LEGB", LEGB, 1'b0);
    expect_level("PDN", PDN, 1'b0);
    expect_level("VALID", VALID, 1'b0);
    if (CODE !== 4'd0) error($sformatf("CODE is %b in power-down", CODE));
  endtask

  task automatic check_edge;
    int  slot, conversion;
    bit  strobe;

    if (released_edges < 3) begin
      check_down_state();
      return;
    end

    if (released_edges == 3) legb_expected = fast_at_edge;
    slot       = (released_edges - 3) % 4;
    conversion = (released_edges - 3) / 4;
    strobe     = slot == 1 && conversion >= 6;

    expect_level("TRK", TRK, slot == 0);
    expect_level("P1", P1, slot == 0);
    expect_level("P2", P2, slot <= 1);
    expect_level("P3", P3, slot <= 1);
    expect_level("CMP", CMP, slot >= 2);
    expect_level("LAT", LAT, slot == 3 || (slot == 0 && conversion > 0));
    expect_level("LEGB", LEGB, legb_expected);
    expect_level("PDN", PDN, 1'b1);
    expect_level("VALID", VALID, strobe);

    // Scoreboard
    if (update_edges.size() > 0 && update_edges[0] < released_edges) begin
      error($sformatf("CODE never took code %0d due at release edge %0d", expected_codes[0], update_edges[0]));
      pop_code();
    end
    if (VALID === 1'b1) strobes++;
    if (update_edges.size() > 0 && update_edges[0] == released_edges) begin
      if (CODE > expected_codes[0] + tolerances[0] || CODE + tolerances[0] < expected_codes[0])
        error($sformatf("CODE %0d for input code %0d", CODE, expected_codes[0]));
      if (VALID !== strobed[0])
        error($sformatf("VALID is %b with code %0d, which is %0sstrobed", VALID, expected_codes[0],
                        strobed[0] ? "" : "not "));
      pop_code();
      code_held = CODE;
    end else begin
      if (VALID === 1'b1) error($sformatf("strobe with CODE %0d and no conversion behind it", CODE));
      if (CODE !== code_held) error($sformatf("CODE moved to %b with no conversion behind it", CODE));
    end
  endtask

  task automatic pop_code;
    void'(expected_codes.pop_front());
    void'(tolerances.pop_front());
    void'(update_edges.pop_front());
    void'(strobed.pop_front());
  endtask

  always @(posedge CLK) begin
    fast_at_edge = FAST;
    if (released_edges >= 0) released_edges++;
    #10 check_edge();
  end

  // Power-down empties the pipeline, and with it the scoreboard
  always @(posedge PD or negedge RST_N) begin
    expected_codes.delete();
    tolerances.delete();
    update_edges.delete();
    strobed.delete();
    code_held        = 4'd0;
    wake_conversions = 0;
  end

  // MONITORS

  // Outputs move only on a rising CLK edge or when PD or RST_N asserts
  time last_edge_time = 0;
  time last_down_time = 0;
  bit  monitors_on = 1'b0;

  always @(posedge CLK) last_edge_time = $time;
  always @(posedge PD or negedge RST_N) last_down_time = $time;

  always @(TRK or CMP or P1 or P2 or P3 or LAT or LEGB or PDN or CODE or VALID)
    if (monitors_on) begin
      if ((^{TRK, CMP, P1, P2, P3, LAT, LEGB, PDN, CODE, VALID}) === 1'bx)
        error($sformatf("an output is unknown: %b", {TRK, CMP, P1, P2, P3, LAT, LEGB, PDN, CODE, VALID}));
      if ($time != last_edge_time && $time != last_down_time)
        error("an output moved away from a rising CLK edge");
    end

  // SEQUENCES

  task automatic power_down;
    #(half_period / 2) PD = 1'b1;
    #10 check_down_state();
  endtask

  // PD falls half a period before the first edge
  task automatic wake(input logic fast, input int period);
    FAST        = fast;
    half_period = period / 2;
    #(half_period) PD = 1'b0;
  endtask

  task automatic run_conversions(input int count);
    clock(3 + 4 * count);
  endtask

  int strobes_before;

  initial begin
    // Reset without a clock
    begin_case("every output defined in reset, no CLK edge");
    #100 RST_N = 1'b0;
    #10 check_down_state();
    monitors_on = 1'b1;
    PD = 1'b1;
    #100 RST_N = 1'b1;
    end_case();

    // Slot pattern in both speeds
    begin_case("slot pattern and edges, fast");
    input_mode = STEADY;
    steady_code = 6;
    wake(1'b1, 2500);
    run_conversions(10);
    if (LEGB !== 1'b1) error("LEGB low in fast mode");
    power_down();
    end_case();

    begin_case("slot pattern and edges, slow");
    wake(1'b0, 10000);
    run_conversions(10);
    if (LEGB !== 1'b0) error("LEGB high in slow mode");
    power_down();
    end_case();

    // Power-down from every slot with CLK stopped, including the strobe
    begin_case("PD with CLK stopped reaches power-down in every slot");
    for (int slot = 0; slot < 4; slot++) begin
      wake(1'b1, 2500);
      run_conversions(7);
      clock(slot);
      if (slot == 1 && VALID !== 1'b1) error("no strobe to cut short");
      #(half_period / 3) PD = 1'b1;
      #1 check_down_state();
      #(half_period) check_down_state();
    end
    end_case();

    // Release through the synchroniser
    begin_case("release takes two edges, s0 starts on the third");
    wake(1'b1, 2500);
    clock(2);
    check_down_state();
    clock(1);
    if (!(PDN === 1'b1 && TRK === 1'b1 && LEGB === 1'b1)) error("s0 did not start on the third edge");
    clock(4);
    power_down();
    end_case();

    // No stale code after wake, and no strobe before the taps settle
    begin_case("CODE from the first whole post-wake conversion, first strobe at the seventh sample clock");
    input_mode  = STEADY;
    steady_code = 9;
    wake(1'b1, 2500);
    run_conversions(7);
    power_down();
    #400 D = thermometer(9);
    steady_code = 4;
    wake(1'b1, 2500);
    strobes_before = strobes;
    clock(15);
    if (CODE !== 4'd0) error($sformatf("CODE %0d before the first post-wake conversion reached it", CODE));
    clock(1);
    if (VALID !== 1'b0 || CODE !== 4'd4) error($sformatf("VALID %b and CODE %0d at sample clock 4, not 0 and 4", VALID, CODE));
    clock(11);
    if (strobes != strobes_before) error("strobe before the seventh sample clock");
    clock(1);
    if (VALID !== 1'b1 || CODE !== 4'd4) error($sformatf("first strobe missing or CODE %0d, not 4", CODE));
    clock(1);
    if (VALID !== 1'b0) error("strobe longer than one period");
    clock(4 * 6);
    if (strobes - strobes_before != 7) error($sformatf("%0d strobes in 7 conversions", strobes - strobes_before));
    power_down();
    end_case();

    // Speed held while running
    begin_case("LEGB constant from wake to power-down while FAST toggles");
    wake(1'b0, 2500);
    for (int step = 0; step < 12; step++) begin
      clock(3);
      #(half_period / 2) FAST = !FAST;
      if (step >= 1 && LEGB !== 1'b0) error("LEGB followed FAST while running");
    end
    power_down();
    wake(1'b1, 2500);
    run_conversions(2);
    if (LEGB !== 1'b1) error("LEGB did not take FAST at the next wake");
    power_down();
    end_case();

    // Ramp and latency
    begin_case("thermometer ramp gives every code 12 CLK after its TRK fall");
    input_mode       = RAMP;
    conversion_count = 0;
    wake(1'b1, 2500);
    strobes_before = strobes;
    run_conversions(16 + 6);
    if (strobes - strobes_before != 16) error($sformatf("%0d strobes for 16 codes", strobes - strobes_before));
    power_down();
    wake(1'b0, 10000);
    conversion_count = 0;
    run_conversions(16 + 6);
    power_down();
    end_case();

    // Bubble correction
    begin_case("single bubbles corrected, to one code when one bit from the transition");
    input_mode  = BUBBLE;
    bubble_case = 0;
    wake(1'b1, 2500);
    run_conversions(16 * 15 + 3);
    power_down();
    if (bubble_case < 16 * 15) error("not every bubble case ran");
    end_case();

    // Unknown and late bits at the transition
    begin_case("unknown bit at the transition moves CODE by one code at most");
    input_mode = UNKNOWN_BIT;
    seed       = 20;
    wake(1'b1, 2500);
    run_conversions(200);
    power_down();
    end_case();

    begin_case("bit changing just after the capture edge moves CODE by one code at most");
    input_mode = LATE_BIT;
    seed       = 21;
    wake(1'b1, 2500);
    run_conversions(200);
    power_down();
    end_case();

    // Reset in the middle of a conversion
    begin_case("RST_N puts a running controller in power-down");
    input_mode = RAMP;
    wake(1'b1, 2500);
    run_conversions(5);
    clock(2);
    #(half_period / 3) RST_N = 1'b0;
    #10 check_down_state();
    #(half_period) RST_N = 1'b1;
    clock(2);
    check_down_state();
    clock(5);
    if (PDN !== 1'b1) error("no wake after RST_N released");
    end_case();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
