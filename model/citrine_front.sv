// Real-number model of the ladder and the fifteen comparator slices.

`timescale 1ps / 1ps

module citrine_front (
  input  real         VIN,
  input  logic        TRK,
  input  logic        LAT,
  input  logic        LEGB,
  input  logic        PDN,
  output logic [15:1] D
);

  // PARAMETERS
  // Block runs of one corner write them as "name value" lines into the file
  // that +citrine_params=FILE names. Without a file the converter is ideal.
  real tap [1:15];             // V, taps with the string running
  real tap_down;               // V, every tap in power-down (REFN end open)
  real wake_tau_ns;            // taps' settling once the string closes
  real trip_fast_bottom, trip_fast_middle, trip_fast_top;  // V, trip point less its tap at taps 1, 8, 15
  real trip_slow_bottom, trip_slow_middle, trip_slow_top;
  real track_bottom_ns, track_middle_ns, track_top_ns;     // plate's lag behind VIN there
  real aperture_ns;            // CLK edge of TRK to the sampling gates turning off
  real decision_fast_ns;       // CLK edge of LAT to D, at overdrive_v
  real decision_slow_ns;
  real regeneration_fast_ns;   // extra delay per e-fold less overdrive
  real regeneration_slow_ns;
  real overdrive_v;

  function automatic void set_parameter(input string name, input real value);
    string digits;
    int    k;
    k = 0;
    if (name.len() > 3 && name.substr(0, 2) == "tap") begin
      digits = name.substr(3, name.len() - 1);
      k      = digits.atoi();
    end
    if (k >= 1 && k <= 15 && name == $sformatf("tap%0d", k)) tap[k] = value;
    else if (name == "tap_down")             tap_down = value;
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
    else if (name == "aperture_ns")          aperture_ns = value;
    else if (name == "decision_fast_ns")     decision_fast_ns = value;
    else if (name == "decision_slow_ns")     decision_slow_ns = value;
    else if (name == "regeneration_fast_ns") regeneration_fast_ns = value;
    else if (name == "regeneration_slow_ns") regeneration_slow_ns = value;
    else if (name == "overdrive_v")          overdrive_v = value;
    else $fatal(1, "citrine_front: unknown parameter %s", name);
  endfunction

  initial begin
    string path, name, line;
    real   value;
    int    fd, count;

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
    aperture_ns          = 0.0;
    decision_fast_ns     = 0.0;
    decision_slow_ns     = 0.0;
    regeneration_fast_ns = 0.0;
    regeneration_slow_ns = 0.0;
    overdrive_v          = 0.025;

    if ($value$plusargs("citrine_params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "citrine_front: cannot open %s", path);
      while ($fgets(line, fd)) begin
        if (line.len() < 2 || line[0] == "#") continue;
        count = $sscanf(line, "%s %f", name, value);
        if (count != 2) $fatal(1, "citrine_front: unreadable line in %s: %s", path, line);
        set_parameter(name, value);
      end
      $fclose(fd);
    end
  end

  // LADDER
  // The string is open in power-down and every tap sits at tap_down. Once PDN
  // rises the taps settle with the string's slowest time constant, which the
  // model gives to every tap.
  realtime string_on;
  logic    running = 1'b0;

  always @(PDN) begin
    running   = PDN;
    string_on = $realtime;
  end

  function automatic real tap_now(input int k);
    real elapsed_ns;
    if (!running) return tap_down;
    if (wake_tau_ns <= 0.0) return tap[k];
    elapsed_ns = ($realtime - string_on) / 1000.0;
    return tap[k] + (tap_down - tap[k]) * $exp(-elapsed_ns / wake_tau_ns);
  endfunction

  // Piecewise linear in the tap index through taps 1, 8 and 15
  function automatic real across(input real bottom, input real middle, input real top, input real index);
    real k;
    k = index < 1.0 ? 1.0 : index > 15.0 ? 15.0 : index;
    if (k <= 8.0) return bottom + (middle - bottom) * (k - 1.0) / 7.0;
    return middle + (top - middle) * (k - 8.0) / 7.0;
  endfunction

  // SAMPLER
  // The sampling gates turn off aperture_ns after TRK falls, and the plate follows
  // VIN through them as a first-order lag, so it holds the VIN of track_ns
  // before that instant. The last HISTORY values of VIN are kept for that. A
  // real net holds its value between events, so the value in force at that
  // time is taken, not one interpolated toward a later step. tracking falls at
  // the sampling instant, for a testbench that reads VIN there.
  localparam int HISTORY = 256;

  real     vin_value [0:HISTORY-1];
  realtime vin_time [0:HISTORY-1];
  int      newest = 0;
  int      stored = 0;

  task automatic record_vin();
    newest            = (newest + 1) % HISTORY;
    vin_value[newest] = VIN;
    vin_time[newest]  = $realtime;
    if (stored < HISTORY) stored++;
  endtask

  // The #0 takes the level that VIN starts at, in case the bench set it
  // before this block waited on it.
  initial #0 if (stored == 0) record_vin();

  always @(VIN) record_vin();

  function automatic real vin_ago(input real lag_ns);
    realtime wanted;
    int      n;
    wanted = $realtime - lag_ns * 1000.0;
    n      = newest;
    for (int step = 0; step < stored; step++) begin
      if (vin_time[n] <= wanted) return vin_value[n];
      n = (n + HISTORY - 1) % HISTORY;
    end
    $fatal(1, "citrine_front: VIN history is shorter than the tracking lag");
    return 0.0;
  endfunction

  real  sample;
  logic tracking = 1'b1;

  always @(negedge TRK) begin
    real index;
    if (aperture_ns > 0.0) #(aperture_ns * 1000.0);
    index    = 1.0 + 14.0 * (VIN - tap[1]) / (tap[15] - tap[1]);
    sample   = vin_ago(across(track_bottom_ns, track_middle_ns, track_top_ns, index));
    tracking = 1'b0;
  end

  always @(posedge TRK) tracking = 1'b1;

  // COMPARATORS
  // A slice whose sample lies above its threshold raises D after the
  // decision delay, which grows by one regeneration constant for every e-fold
  // that the overdrive falls short of overdrive_v. A slice below it leaves D
  // low, as the latch's reset does.
  function automatic real delay_ns(input real overdrive);
    real base, regeneration, size;
    base         = LEGB ? decision_fast_ns : decision_slow_ns;
    regeneration = LEGB ? regeneration_fast_ns : regeneration_slow_ns;
    size         = overdrive > 1e-6 ? overdrive : 1e-6;
    if (size >= overdrive_v) return base;
    return base + regeneration * $ln(overdrive_v / size);
  endfunction

  genvar slice;
  for (slice = 1; slice <= 15; slice++) begin : gen_slice
    real threshold;

    initial D[slice] = 1'b0;

    always @(posedge LAT) begin
      threshold = tap_now(slice) + (LEGB ? across(trip_fast_bottom, trip_fast_middle, trip_fast_top, slice)
                                         : across(trip_slow_bottom, trip_slow_middle, trip_slow_top, slice));
      if (sample > threshold) begin
        #(delay_ns(sample - threshold) * 1000.0);
        if (LAT && PDN) D[slice] = 1'b1;
      end
    end

    always @(negedge LAT or negedge PDN) D[slice] = 1'b0;
  end

endmodule
