`timescale 1ps / 1ps

module citrine_logic_tb;

  // CONVERTER

  real        VIN = 0.9;
  logic       CLK = 1'b0;
  logic       RST_N;
  logic       PD;
  logic       FAST;
  logic [3:0] CODE;
  logic       VALID;

  citrine_adc dut (.VIN(VIN), .CLK(CLK), .RST_N(RST_N), .PD(PD), .FAST(FAST), .CODE(CODE), .VALID(VALID));

  // RESULTS

  localparam int PRINTED = 60;  // failures printed in full

  string run_name = "ideal";
  int    checks = 0;
  int    failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= PRINTED) $display("FAIL %s at %0.3f ns: %s", run_name, $realtime / 1000.0, what);
      if (failures == PRINTED) $display("FAIL %s: further failures are counted, not printed", run_name);
    end
  endtask

  // PARAMETERS
  // The bench reads the model's parameter file itself and keeps its own
  // copy of the thresholds, so the expected codes do not come from the model.
  real tap [1:15];
  real tap_down;
  real wake_tau_ns;
  real trip_fast_bottom, trip_fast_middle, trip_fast_top;
  real trip_slow_bottom, trip_slow_middle, trip_slow_top;
  real track_bottom_ns, track_middle_ns, track_top_ns;
  real decision_fast_ns, decision_slow_ns;
  real regeneration_fast_ns, regeneration_slow_ns;
  real overdrive_v;

  function automatic void set_parameter(input string name, input real value);
    for (int k = 1; k <= 15; k++)
      if (name == $sformatf("tap%0d", k)) begin
        tap[k] = value;
        return;
      end
    if (name == "tap_down")                  tap_down = value;
    else if (name == "wake_tau_ns")          wake_tau_ns = value;
    else if (name == "trip_fast_bottom")     trip_fast_bottom = value;
    else if (name == "trip_fast_middle")     trip_fast_middle = value;
    else if (name == "trip_fast_top")        trip_fast_top = value;
    else if (name == "trip_slow_bottom")     trip_slow_bottom = value;
    else if (name == "trip_slow_middle")     trip_slow_middle = value;
    else if (name == "trip_slow_top")        trip_slow_top = value;
    else if (name == "track_bottom_ns")      track_bottom_ns = value;
    else if (name == "track_middle_ns")      track_middle_ns = value;
    else if (name == "track_top_ns")         track_top_ns = value;
    else if (name == "decision_fast_ns")     decision_fast_ns = value;
    else if (name == "decision_slow_ns")     decision_slow_ns = value;
    else if (name == "regeneration_fast_ns") regeneration_fast_ns = value;
    else if (name == "regeneration_slow_ns") regeneration_slow_ns = value;
    else if (name == "overdrive_v")          overdrive_v = value;
    else $fatal(1, "citrine_logic_tb: unknown parameter %s", name);
  endfunction

  task automatic read_parameters;
    string path, name, line;
    real   value;
    int    fd;

    for (int k = 1; k <= 15; k++) tap[k] = 0.5 + 0.05 * k;
    tap_down             = 1.3;
    wake_tau_ns          = 0.0;
    trip_fast_bottom     = 0.0;
    trip_fast_middle     = 0.0;
    trip_fast_top        = 0.0;
    trip_slow_bottom     = 0.0;
    trip_slow_middle     = 0.0;
    trip_slow_top        = 0.0;
    track_bottom_ns      = 0.0;
    track_middle_ns      = 0.0;
    track_top_ns         = 0.0;
    decision_fast_ns     = 0.0;
    decision_slow_ns     = 0.0;
    regeneration_fast_ns = 0.0;
    regeneration_slow_ns = 0.0;
    overdrive_v          = 0.025;

    if (!$value$plusargs("citrine_params=%s", path)) return;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "citrine_logic_tb: cannot open %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "citrine_logic_tb: unreadable line in %s: %s", path, line);
      set_parameter(name, value);
    end
    $fclose(fd);
  endtask

  // EXPECTED CODES

  realtime half_period = 1250;
  realtime period = 2500;
  realtime string_on = 0;  // third CLK rise after the release

  // Piecewise linear in the tap index through taps 1, 8 and 15
  function automatic real across(input real bottom, input real middle, input real top, input real index);
    real k;
    k = index < 1.0 ? 1.0 : index > 15.0 ? 15.0 : index;
    if (k <= 8.0) return bottom + (middle - bottom) * (k - 1.0) / 7.0;
    return middle + (top - middle) * (k - 8.0) / 7.0;
  endfunction

  function automatic real steady_threshold(input int k, input bit fast_mode);
    if (fast_mode) return tap[k] + across(trip_fast_bottom, trip_fast_middle, trip_fast_top, k);
    return tap[k] + across(trip_slow_bottom, trip_slow_middle, trip_slow_top, k);
  endfunction

  // The taps leave tap_down when PDN rises and settle with wake_tau_ns
  function automatic real threshold_at(input int k, input bit fast_mode, input realtime at);
    real settling;
    settling = 0.0;
    if (wake_tau_ns > 0.0) settling = (tap_down - tap[k]) * $exp(-(at - string_on) / 1000.0 / wake_tau_ns);
    return steady_threshold(k, fast_mode) + settling;
  endfunction

  function automatic real decision_ps(input real overdrive, input bit fast_mode);
    real base, regeneration;
    base         = fast_mode ? decision_fast_ns : decision_slow_ns;
    regeneration = fast_mode ? regeneration_fast_ns : regeneration_slow_ns;
    if (overdrive >= overdrive_v) return base * 1000.0;
    return (base + regeneration * $ln(overdrive_v / overdrive)) * 1000.0;
  endfunction

  // A slice counts when its sample lies above its threshold and its decision
  // reaches D before the capture at s1, two periods after LAT rose. Near is
  // set when a threshold lies within 0.1 mV of the sample, where rounding may
  // decide.
  task automatic code_at(input real level, input bit fast_mode, input realtime at, output int code, output bit near);
    real threshold;
    code = 0;
    near = 1'b0;
    for (int k = 1; k <= 15; k++) begin
      threshold = threshold_at(k, fast_mode, at);
      if (level - threshold < 1e-4 && threshold - level < 1e-4) near = 1'b1;
      if (level > threshold && decision_ps(level - threshold, fast_mode) < 2 * period) code++;
    end
  endtask

  function automatic int steady_code(input real level, input bit fast_mode);
    int code;
    code = 0;
    for (int k = 1; k <= 15; k++) code += level > steady_threshold(k, fast_mode);
    return code;
  endfunction

  function automatic real middle_of(input int code, input bit fast_mode);
    if (code == 0) return steady_threshold(1, fast_mode) - 0.025;
    if (code == 15) return steady_threshold(15, fast_mode) + 0.025;
    return 0.5 * (steady_threshold(code, fast_mode) + steady_threshold(code + 1, fast_mode));
  endfunction

  // A single flipped bit costs nothing when two or more right bits separate it
  // from the transition, and otherwise moves the code one step toward it.
  function automatic int flipped_code(input int code, input int position);
    if (position == code || position == code - 1) return code - 1;
    if (position == code + 1 || position == code + 2) return code + 1;
    return code;
  endfunction

  // INPUT

  real     vin_before = 0.9;  // VIN ahead of its last step
  realtime vin_stepped_at = 0;

  task automatic set_vin(input real level);
    vin_before     = VIN;
    VIN            = level;
    vin_stepped_at = $realtime;
  endtask

  // The plate holds VIN as it was its tracking lag before TRK falls
  function automatic real sampled_level;
    real index, lag_ps;
    index  = 1.0 + 14.0 * (VIN - tap[1]) / (tap[15] - tap[1]);
    lag_ps = 1000.0 * across(track_bottom_ns, track_middle_ns, track_top_ns, index);
    if ($realtime - vin_stepped_at >= lag_ps) return VIN;
    return vin_before;
  endfunction

  // STIMULUS QUEUE
  // One entry a conversion, taken at its s0. A late step moves VIN 50 ps ahead
  // of the sampling instant, inside the plate's tracking lag.
  localparam int CLEAN = 0, BUBBLE = 1, UNKNOWN = 2, LATE = 3, IN_TIME = 4;
  localparam realtime STEP_LEAD = 50;

  real stimulus_level[$];
  bit  stimulus_late[$];
  int  stimulus_kind[$];
  int  stimulus_position[$];
  bit  stimulus_value[$];

  task automatic add(input real level, input bit late = 1'b0, input int kind = CLEAN, input int position = 0,
                     input bit value = 1'b0);
    stimulus_level.push_back(level);
    stimulus_late.push_back(late);
    stimulus_kind.push_back(kind);
    stimulus_position.push_back(position);
    stimulus_value.push_back(value);
  endtask

  real  step_level;
  event step_soon;

  always @(step_soon) begin
    #(period - STEP_LEAD);
    set_vin(step_level);
  end

  // D DISTURBANCES
  // The capture edge is s1, two periods after LAT rose. The model's D net is
  // forced from a tenth of a period before that edge to a tenth after it. An
  // unknown bit is given a random level there, as the two flops ahead of the
  // encoder resolve it in silicon; Icarus would carry an X through to CODE. A
  // late bit is held low across the capture. A bit that arrives in time is
  // held low from just after LAT rises until the tenth before the capture,
  // through the s0 edge, and must still count.
  logic [15:1] forced_d;
  int          disturb_kind;
  int          disturb_position;
  bit          disturb_value;
  event        disturb_now;

  always @(disturb_now) begin
    if (disturb_kind == IN_TIME) begin
      #1;
      forced_d                   = dut.decisions;
      forced_d[disturb_position] = 1'b0;
      force dut.decisions = forced_d;
      #(1.9 * period - 1);
      release dut.decisions;
    end else begin
      #(1.9 * period);
      forced_d = dut.decisions;
      case (disturb_kind)
        BUBBLE:  forced_d[disturb_position] = !forced_d[disturb_position];
        UNKNOWN: forced_d[disturb_position] = disturb_value;
        default: forced_d[disturb_position] = 1'b0;
      endcase
      force dut.decisions = forced_d;
      #(0.2 * period);
      release dut.decisions;
    end
  end

  // SCOREBOARD
  // Conversion n starts at CLK rise 4n - 1 after the release, samples at 4n,
  // raises LAT at 4n + 2 and puts its code out at 4n + 12. The first three
  // codes after a release are not strobed.
  bit          released = 1'b0;
  int          rises = 0;  // CLK rises since the release
  bit          legb_expected = 1'b0;
  logic [3:0]  last_code = 4'd0;
  real         sample;
  int          conversion_kind = CLEAN;
  int          conversion_position;
  bit          conversion_value;
  int          expected_code[$];
  bit          expected_near[$];
  int          expected_due[$];
  bit          expected_strobe[$];
  real         expected_level[$];
  string       expected_about[$];

  task automatic clear_scoreboard;
    expected_code.delete();
    expected_near.delete();
    expected_due.delete();
    expected_strobe.delete();
    expected_level.delete();
    expected_about.delete();
  endtask

  task automatic start_conversion;
    conversion_kind = CLEAN;
    if (stimulus_level.size() == 0) return;
    if (stimulus_late[0]) begin
      step_level = stimulus_level[0];
      -> step_soon;
    end else begin
      set_vin(stimulus_level[0]);
    end
    conversion_kind     = stimulus_kind[0];
    conversion_position = stimulus_position[0];
    conversion_value    = stimulus_value[0];
    void'(stimulus_level.pop_front());
    void'(stimulus_late.pop_front());
    void'(stimulus_kind.pop_front());
    void'(stimulus_position.pop_front());
    void'(stimulus_value.pop_front());
  endtask

  task automatic expect_conversion(input int conversion);
    int    code;
    bit    near, clean_bit, new_bit;
    string about;

    code_at(sample, legb_expected, $realtime, code, near);
    about = "";
    if (conversion_kind != CLEAN) begin
      clean_bit = conversion_position <= code;
      case (conversion_kind)
        BUBBLE:  new_bit = !clean_bit;
        UNKNOWN: new_bit = conversion_value;
        IN_TIME: new_bit = clean_bit;
        default: new_bit = 1'b0;
      endcase
      about = $sformatf(", D%0d %0s %b", conversion_position,
                        conversion_kind == BUBBLE ? "flipped to" : conversion_kind == UNKNOWN ? "unknown, taken as" :
                        conversion_kind == IN_TIME ? "set after s0, taken as" : "late, taken as", new_bit);
      if (new_bit != clean_bit) code = flipped_code(code, conversion_position);
      disturb_kind     = conversion_kind;
      disturb_position = conversion_position;
      disturb_value    = conversion_value;
      -> disturb_now;
    end
    expected_code.push_back(code);
    expected_near.push_back(near);
    expected_due.push_back(rises + 10);
    expected_strobe.push_back(conversion >= 4);
    expected_level.push_back(sample);
    expected_about.push_back(about);
  endtask

  // DOWN STATE
  // TRK CMP LAT PDN LEGB low, P1 P2 P3 high, no strobe and every latch reset
  task automatic check_down(input string context_name);
    logic [8:0] levels;
    levels = {dut.trk, dut.cmp, dut.lat, dut.pdn, dut.legb, dut.p1, dut.p2, dut.p3, VALID};
    check(levels === 9'b000001110 && dut.decisions === 15'd0 && !$isunknown(CODE),
          $sformatf("%s: TRK CMP LAT PDN LEGB P1 P2 P3 VALID are %b, D is %b, CODE %b", context_name, levels,
                    dut.decisions, CODE));
  endtask

  // EVERY CLK RISE

  task automatic check_rise;
    int         slot, conversion;
    logic [7:0] phases, wanted;
    bit         close;

    if (!released || rises < 3) begin
      check_down($sformatf("CLK rise %0d %0s", rises, released ? "after the release" : "in power-down"));
      if (!released) return;
    end else begin
      slot       = (rises - 3) % 4;
      conversion = (rises - 3) / 4 + 1;
      phases     = {dut.trk, dut.cmp, dut.p1, dut.p2, dut.p3, dut.lat, dut.legb, dut.pdn};
      wanted     = {slot == 0, slot >= 2, slot == 0, slot <= 1, slot <= 1, slot == 3 || (slot == 0 && conversion > 1),
                    legb_expected, 1'b1};
      check(phases === wanted, $sformatf("CLK rise %0d (s%0d): TRK CMP P1 P2 P3 LAT LEGB PDN are %b, not %b", rises, slot,
                                         phases, wanted));
    end

    if (expected_due.size() > 0 && expected_due[0] == rises) begin
      close = CODE === expected_code[0] ||
              (expected_near[0] && (CODE === expected_code[0] + 1 || CODE + 1 === expected_code[0]));
      check(close && VALID === expected_strobe[0],
            $sformatf("CLK rise %0d: CODE %0d VALID %b for %0.4f V%0s, expected code %0d%0s %0s", rises, CODE, VALID,
                      expected_level[0], expected_about[0], expected_code[0], expected_near[0] ? " or one off" : "",
                      expected_strobe[0] ? "strobed" : "not strobed"));
      void'(expected_code.pop_front());
      void'(expected_near.pop_front());
      void'(expected_due.pop_front());
      void'(expected_strobe.pop_front());
      void'(expected_level.pop_front());
      void'(expected_about.pop_front());
    end else begin
      check(CODE === last_code && VALID === 1'b0,
            $sformatf("CLK rise %0d: CODE moved from %0d to %0d or VALID is %b with no conversion due", rises, last_code,
                      CODE, VALID));
    end
    last_code = CODE;
  endtask

  always @(posedge CLK) begin
    int slot, conversion;

    if (released) begin
      rises++;
      if (rises == 3) begin
        legb_expected = FAST;
        string_on     = $realtime;
      end
      if (rises >= 3) begin
        slot       = (rises - 3) % 4;
        conversion = (rises - 3) / 4 + 1;
        if (slot == 0) start_conversion();
        if (slot == 1) sample = sampled_level();
        if (slot == 3) expect_conversion(conversion);
      end
    end
    #1 check_rise();
  end

  always @(posedge PD or negedge RST_N) begin
    released = 1'b0;
    clear_scoreboard();
    release dut.decisions;
    #1 last_code = CODE;
  end

  always @(negedge PD or posedge RST_N)
    if (PD === 1'b0 && RST_N === 1'b1) begin
      released = 1'b1;
      rises    = 0;
    end

  // CLOCK AND CONTROL

  task automatic rise;
    #(half_period) CLK = 1'b1;
  endtask

  task automatic fall;
    #(half_period) CLK = 1'b0;
  endtask

  task automatic clock(input int count);
    repeat (count) begin
      rise();
      fall();
    end
  endtask

  // Each sequence starts and ends with CLK low, half a period after a fall
  task automatic power_down;
    #(half_period / 2) PD = 1'b1;
    #(half_period / 2);
  endtask

  // PD falls half a period before the first CLK rise
  task automatic wake_at(input bit fast_value, input bit fast_clock);
    FAST        = fast_value;
    period      = fast_clock ? 2500 : 10000;
    half_period = period / 2;
    #(half_period / 2) PD = 1'b0;
    #(half_period / 2);
  endtask

  task automatic wake(input bit fast_mode);
    wake_at(fast_mode, fast_mode);
  endtask

  task automatic run_stimuli;
    while (stimulus_level.size() > 0) clock(1);
    clock(14);
  endtask

  function automatic string mode_name(input bit fast_mode);
    return fast_mode ? "fast" : "slow";
  endfunction

  // SEQUENCES

  int seed = 7;

  task automatic codes_across_range(input bit fast_mode);
    wake(fast_mode);
    for (int code = 0; code <= 15; code++) add(middle_of(code, fast_mode));
    for (int code = 15; code >= 0; code--) add(middle_of(code, fast_mode));

    // 1 mV either side of every threshold, and between the two modes' thresholds
    for (int k = 1; k <= 15; k++) begin
      add(steady_threshold(k, fast_mode) - 0.001);
      add(steady_threshold(k, fast_mode) + 0.001);
      add(0.5 * (steady_threshold(k, 1'b1) + steady_threshold(k, 1'b0)));
    end

    for (int step = 0; step < 16; step++) add(middle_of(step % 2 ? 3 : 12, fast_mode), 1'b1);

    for (int step = 0; step < 64; step++) add(0.45 + 0.9 * ({$random(seed)} % 100000) / 100000.0);
    add(0.0);
    add(1.8);
    add(0.2);
    add(1.5);
    run_stimuli();
    power_down();
  endtask

  task automatic disturbed_codes(input bit fast_mode);
    int code;

    wake(fast_mode);
    for (code = 0; code <= 15; code++)
      for (int position = 1; position <= 15; position++)
        if (position != code && position != code + 1) add(middle_of(code, fast_mode), 1'b0, BUBBLE, position);

    for (int step = 0; step < 48; step++) begin
      code = {$random(seed)} % 16;
      if (code == 0) add(middle_of(code, fast_mode), 1'b0, UNKNOWN, 1, $random(seed));
      else if (code == 15) add(middle_of(code, fast_mode), 1'b0, UNKNOWN, 15, $random(seed));
      else add(middle_of(code, fast_mode), 1'b0, UNKNOWN, code + {$random(seed)} % 2, $random(seed));
    end

    for (code = 1; code <= 15; code++) add(middle_of(code, fast_mode), 1'b0, LATE, code);
    for (code = 1; code <= 15; code++) add(middle_of(code, fast_mode), 1'b0, IN_TIME, code);
    run_stimuli();
    power_down();
  endtask

  // CODE must equal the steady code from the eighth sample clock after PD
  // falls (CLK rise 32) on, VALID must first rise at CLK rise 28, and no
  // strobe may carry another code.
  task automatic wake_case(input real level, input bit fast_mode, input bit clock_while_down);
    logic [3:0] code [1:48];
    logic       strobe [1:48];
    int         steady, settled, first_strobe;
    string      name;

    name = $sformatf("wake at %0.4f V, %0s, CLK %0s in power-down", level, mode_name(fast_mode),
                     clock_while_down ? "running" : "stopped");
    set_vin(level);
    steady = steady_code(level, fast_mode);
    if (clock_while_down) clock(8);
    else #(20 * period);

    wake(fast_mode);
    for (int n = 1; n <= 48; n++) begin
      clock(1);
      code[n]   = CODE;
      strobe[n] = VALID;
    end

    settled = 49;
    for (int n = 48; n >= 1 && code[n] === steady; n--) settled = n;
    check(settled <= 32, $sformatf("%0s: CODE holds the steady code %0d only from CLK rise %0d", name, steady, settled));

    first_strobe = 0;
    for (int n = 48; n >= 1; n--) if (strobe[n] === 1'b1) first_strobe = n;
    check(first_strobe == 28, $sformatf("%0s: first strobe at CLK rise %0d", name, first_strobe));

    for (int n = 1; n <= 48; n++)
      if (strobe[n] !== 1'b0)
        check(strobe[n] === 1'b1 && code[n] === steady,
              $sformatf("%0s: VALID %b at CLK rise %0d with code %0d, steady code %0d", name, strobe[n], n, code[n], steady));
    power_down();
  endtask

  // PD asserted in each slot with CLK stopped low or high, and no CLK edge after
  task automatic stopped_clock_case(input bit fast_mode, input int slot, input bit stop_high);
    string name;

    name = $sformatf("PD in s%0d, %0s, CLK stopped %0s", (slot + stop_high) % 4, mode_name(fast_mode),
                     stop_high ? "high" : "low");
    wake(fast_mode);
    clock(3 + 4 * 7 + slot);
    if (stop_high) begin
      rise();
      #1 if (slot == 0) check(VALID === 1'b1, $sformatf("%0s: no strobe to cut short", name));
    end
    #(half_period / 2) PD = 1'b1;
    #1 check_down(name);
    #(4 * period) check_down({name, ", held"});
    if (stop_high) begin
      CLK = 1'b0;
      #(half_period) check_down({name, ", after the CLK fall"});
    end
    #(half_period / 2);
  endtask

  // LEGB takes FAST at the third CLK rise after the release and holds it
  task automatic fast_while_down;
    wake(1'b1);
    clock(3 + 4 * 3);
    power_down();

    for (int step = 0; step < 5; step++) begin
      #(period) FAST = !FAST;
      #1 check(dut.legb === 1'b0, $sformatf("LEGB %b with FAST %b in power-down, CLK stopped", dut.legb, FAST));
    end
    for (int step = 0; step < 6; step++) begin
      clock(1);
      FAST = !FAST;
    end

    // Into slow mode at 100 MHz, with FAST toggling while it runs
    wake(1'b0);
    for (int code = 0; code <= 15; code++) add(middle_of(code, 1'b0));
    for (int k = 1; k <= 15; k++) add(0.5 * (steady_threshold(k, 1'b1) + steady_threshold(k, 1'b0)));
    clock(3);
    while (stimulus_level.size() > 0) begin
      clock(1);
      FAST = !FAST;
    end
    clock(14);
    power_down();

    // FAST rises between the release and the third CLK rise, then falls
    FAST = 1'b1;
    #(period) FAST = 1'b0;
    wake_at(1'b0, 1'b1);
    clock(2);
    FAST = 1'b1;
    clock(1);
    FAST = 1'b0;
    for (int k = 1; k <= 15; k++) add(0.5 * (steady_threshold(k, 1'b1) + steady_threshold(k, 1'b0)));
    run_stimuli();
    power_down();

    // FAST falls after the third CLK rise at 100 MHz
    wake_at(1'b1, 1'b0);
    clock(3);
    FAST = 1'b0;
    for (int k = 1; k <= 15; k++) add(0.5 * (steady_threshold(k, 1'b1) + steady_threshold(k, 1'b0)));
    run_stimuli();
    power_down();
  endtask

  task automatic reset_case(input bit fast_mode);
    string name;

    name = $sformatf("RST_N while running, %0s", mode_name(fast_mode));
    wake(fast_mode);
    for (int code = 0; code <= 15; code++) add(middle_of(code, fast_mode));
    run_stimuli();
    clock(2);
    #(half_period / 2) RST_N = 1'b0;
    #1 check_down(name);
    #(half_period / 2);
    clock(5);
    RST_N = 1'b1;
    for (int code = 15; code >= 0; code--) add(middle_of(code, fast_mode));
    run_stimuli();
    power_down();

    // RST_N pulsed in power-down with CLK stopped, then a normal wake
    name = $sformatf("RST_N in power-down, %0s", mode_name(fast_mode));
    #(period) RST_N = 1'b0;
    #1 check_down(name);
    #(period) RST_N = 1'b1;
    #1 check_down({name, ", released"});
    wake(fast_mode);
    for (int code = 0; code <= 15; code++) add(middle_of(code, fast_mode));
    run_stimuli();
    power_down();
  endtask

  // RUN

  initial begin
    void'($value$plusargs("logic_run=%s", run_name));
    read_parameters();

    // PD is first asserted 1 ns in, because the model stops with a fatal
    // error when TRK falls (x to 0 here) sooner after time 0 than its
    // tracking lag, before its VIN history reaches back that far.
    #1000 PD = 1'b1;
    FAST  = 1'b1;
    RST_N = 1'b0;
    #100 RST_N = 1'b1;
    #100;

    for (int mode = 1; mode >= 0; mode--) begin
      codes_across_range(mode);
      disturbed_codes(mode);
    end

    for (int code = 0; code <= 15; code++) wake_case(middle_of(code, 1'b1), 1'b1, 1'b0);
    for (int mode = 1; mode >= 0; mode--) begin
      wake_case(0.525, mode, 1'b1);
      wake_case(0.925, mode, 1'b1);
      wake_case(1.275, mode, 1'b1);
      wake_case(0.525, mode, 1'b0);
      wake_case(0.925, mode, 1'b0);
      wake_case(1.275, mode, 1'b0);
    end

    for (int mode = 1; mode >= 0; mode--)
      for (int slot = 0; slot < 4; slot++) begin
        stopped_clock_case(mode, slot, 1'b0);
        stopped_clock_case(mode, slot, 1'b1);
      end

    fast_while_down();
    reset_case(1'b1);
    reset_case(1'b0);

    $display("logic %s: %0d checks, %0d failures", run_name, checks, failures);
    $finish;
  end

  initial begin
    #(64'd20_000_000_000);
    $fatal(1, "citrine_logic_tb: %s still running at 20 ms", run_name);
  end

endmodule
