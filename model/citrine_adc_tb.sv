// Ramp and tone testbench of the converter model, written as the ngspice benches write theirs.

`timescale 1ps / 1ps

module citrine_adc_tb;

  // SETTINGS
  // The ramp runs from 0.525 V to 1.275 V at +step= volts a conversion, as benches/ramp.spice does.
  // The tone is +cycles= cycles in +record= conversions, 0.39 V peak about 0.9 V, as in
  // benches/tone.spice.
  string  signal;
  string  out_path;
  int     fast;
  real    vdd;
  real    step;
  int     cycles;
  int     record;

  real    tclk_ps, tconv_ps, tstart_ps, tstop_ps, frequency;
  real    vin_step_ps, row_ps;
  int     conversions;

  real        vin = 0.9;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b1;
  logic       fast_pin;
  logic [3:0] code;
  logic       valid;

  citrine_adc dut (
    .VIN   (vin),
    .CLK   (clk),
    .RST_N (rst_n),
    .PD    (pd),
    .FAST  (fast_pin),
    .CODE  (code),
    .VALID (valid)
  );

  initial begin
    if (!$value$plusargs("signal=%s", signal)) signal = "tone";
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "citrine_adc_tb: no +out=FILE");
    if (!$value$plusargs("fast=%d", fast)) fast = 1;
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
    if (!$value$plusargs("step=%f", step)) step = 0.01;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 31;
    if (!$value$plusargs("record=%d", record)) record = 64;
    if (signal != "ramp" && signal != "tone") $fatal(1, "citrine_adc_tb: +signal=%s is neither ramp nor tone", signal);
    if (step <= 0.0 || cycles <= 0 || record < 4) $fatal(1, "citrine_adc_tb: bad +step, +cycles or +record");

    fast_pin = fast != 0;
    tclk_ps  = fast ? 2500.0 : 10000.0;
    tconv_ps = 4.0 * tclk_ps;
    if (signal == "ramp") begin
      conversions = $rtoi((1.275 - 0.525) / step + 0.5);
      tstart_ps   = 6.0 * tconv_ps;
      tstop_ps    = tstart_ps + (conversions + 4) * tconv_ps;
      vin_step_ps = 100.0;
      row_ps      = 500.0;
    end else begin
      tstart_ps   = 12.0 * tconv_ps;
      tstop_ps    = tstart_ps + (record + 5) * tconv_ps;
      frequency   = cycles / (record * tconv_ps * 1e-12);
      vin_step_ps = tclk_ps / 500.0;
      row_ps      = tclk_ps / 50.0;
    end
  end

  // CLOCK, RESET AND POWER-DOWN
  // The clock's rising edges cross mid-supply a quarter period after zero, as the benches' sine
  // sources do.
  initial begin
    #1;
    #(tclk_ps / 4.0);
    forever begin
      clk = 1'b1;
      #(tclk_ps / 2.0);
      clk = 1'b0;
      #(tclk_ps / 2.0);
    end
  end

  initial begin
    #2000 rst_n = 1'b1;
    #18000 pd = 1'b0;
  end

  // INPUT
  real now_ps;

  initial begin
    #1;
    forever begin
      now_ps = $realtime;
      if (signal == "ramp")
        vin = now_ps <= tstart_ps ? 0.525
            : now_ps >= tstart_ps + conversions * tconv_ps ? 1.275
            : 0.525 + (1.275 - 0.525) * (now_ps - tstart_ps) / (conversions * tconv_ps);
      else
        vin = now_ps <= tstart_ps ? 0.9
            : 0.9 + 0.39 * $sin(2.0 * 3.14159265358979 * frequency * (now_ps - tstart_ps) * 1e-12);
      #(vin_step_ps);
    end
  end

  // DATA FILE
  // Columns as ngspice's wrdata writes them: time, trk, vin, valid and the code bits, in seconds and
  // volts. trk is the model's sampling instant. A row is written at a fixed spacing and on each side
  // of every logic change, so that a crossing falls exactly on its edge.
  int   file;
  logic last_trk, last_valid;
  logic [3:0] last_code;

  function automatic real level(input logic bit_value);
    return bit_value === 1'b1 ? vdd : 0.0;
  endfunction

  task automatic write_row(input logic trk_value, input logic valid_value, input logic [3:0] code_value);
    $fdisplay(file, " %.12e  %.6e  %.9e  %.6e  %.6e  %.6e  %.6e  %.6e", $realtime * 1e-12,
              level(trk_value), vin, level(valid_value), level(code_value[0]), level(code_value[1]),
              level(code_value[2]), level(code_value[3]));
  endtask

  initial begin
    #1;
    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "citrine_adc_tb: cannot write %s", out_path);
    $fdisplay(file, " time  trk  vin  valid  code0  code1  code2  code3");
    last_trk   = dut.front.tracking;
    last_valid = valid;
    last_code  = code;
    write_row(last_trk, last_valid, last_code);
    while ($realtime < tstop_ps) begin
      #(row_ps);
      write_row(last_trk, last_valid, last_code);
    end
    $fclose(file);
    $finish;
  end

  always @(dut.front.tracking or valid or code) begin
    write_row(last_trk, last_valid, last_code);
    last_trk   = dut.front.tracking;
    last_valid = valid;
    last_code  = code;
    write_row(last_trk, last_valid, last_code);
  end

endmodule
