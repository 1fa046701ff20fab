`timescale 1ns / 1ps

// Code density and sine testbench of shortcycle_model
module tb_model;

  localparam real PERIOD = 666.7;
  localparam real PHI1_WIDTH = 323.3;
  localparam real GAP = 5.0;
  localparam real PHI2_WIDTH = 333.3;
  localparam real PI = 3.141592653589793;

  // ramp with HITS conversions per code over RAMP_SPAN times full scale
  // With the nominal noise a code's DNL moves by 0.03 LSB rms from seed to
  // seed at 128 hits. The span reaches 51 LSB past each end, so that both end
  // codes get hits on a mismatch die whose offset moves the range by tens of
  // LSB (a die at -22 LSB missed code 0 with a span of 1.02).
  localparam int HITS = 128;
  localparam real RAMP_SPAN = 1.10;

  // 1 kHz sine at -1 dBFS, 67 cycles in 8192 conversions (1022 Hz at 125 kS/s)
  localparam int SINE_SAMPLES = 8192;
  localparam int SINE_CYCLES = 67;
  localparam real SINE_DBFS = -1.0;

  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic rst_n = 1'b0;
  real vin = 0.0;
  logic [4:0] trim = 5'd16;
  logic [9:0] dout;
  logic drdy;

  shortcycle_model model (.phi1, .phi2, .rst_n, .vin, .trim, .dout, .drdy);

  // bench clock
  always begin
    phi1 = 1'b1;
    #(PHI1_WIDTH) phi1 = 1'b0;
    #(GAP) phi2 = 1'b1;
    #(PHI2_WIDTH) phi2 = 1'b0;
    #(PERIOD - PHI1_WIDTH - GAP - PHI2_WIDTH);
  end

  int conversions = 0;

  // The input is set just after a drdy, two periods before the next sample
  // is taken, so every code in a file belongs to the input beside it.
  task automatic convert(input real value, output int code);
    bit seen = 0;
    vin = value;
    fork
      begin
        @(posedge drdy);
        seen = 1;
      end
      #(14 * PERIOD);
    join_any
    disable fork;
    if (!seen) $fatal(1, "no drdy within 14 periods at conversion %0d", conversions);
    #1;
    if ($isunknown(dout)) $fatal(1, "dout is unknown (%b) at conversion %0d", dout, conversions);
    code = dout;
    conversions++;
  endtask

  function automatic int open_output(input string name);
    int file = $fopen(name, "w");
    if (file == 0) $fatal(1, "cannot write %s", name);
    return file;
  endfunction

  initial begin
    string params, inputs;
    int trim_code, file, code, samples, count;
    real start, step, amplitude, value;
    bit sine_only;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=PATH given");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "no +trim=N given");
    if (trim_code < 0 || trim_code > 31) $fatal(1, "trim code %0d is outside 0 to 31", trim_code);
    sine_only = $test$plusargs("sine_only");
    model.load_parameters(params);
    trim = trim_code;
    $display("params = %s", params);
    $display("trim = %0d", trim_code);

    #1000.0 rst_n = 1'b1;

    // listed DC inputs only, one code each
    if ($value$plusargs("inputs=%s", inputs)) begin
      file = $fopen(inputs, "r");
      if (file == 0) $fatal(1, "cannot open input list %s", inputs);
      samples = 0;
      while (!$feof(file)) begin
        count = $fscanf(file, "%f\n", value);
        if (count != 1) $fatal(1, "%s line %0d is not a number", inputs, samples + 1);
        samples++;
        convert(value, code);
        $display("code%0d = %0d", samples, code);
      end
      $fclose(file);
      if (samples == 0) $fatal(1, "%s lists no input", inputs);
      $display("conversions = %0d", conversions);
      $finish(0);
    end

    // code density on a slow ramp
    if (!sine_only) begin
      samples = $rtoi(RAMP_SPAN * 1024.0 * HITS);
      step = 2.0 * RAMP_SPAN * model.vref / samples;
      start = -RAMP_SPAN * model.vref + 0.5 * step;
      file = open_output("density.codes");
      $fdisplay(file, "# code density, ramp from %0.6f to %0.6f V", start,
                start + (samples - 1) * step);
      $fdisplay(file, "# trim = %0d", trim_code);
      $fdisplay(file, "# samples = %0d", samples);
      for (int k = 0; k < samples; k++) begin
        convert(start + k * step, code);
        $fdisplay(file, "%0d", code);
      end
      $fclose(file);
    end

    // coherent sine
    amplitude = model.vref * 10.0 ** (SINE_DBFS / 20.0);
    file = open_output("sine.codes");
    $fdisplay(file, "# sine of %0.6f V amplitude", amplitude);
    $fdisplay(file, "# trim = %0d", trim_code);
    $fdisplay(file, "# samples = %0d", SINE_SAMPLES);
    $fdisplay(file, "# cycles = %0d", SINE_CYCLES);
    for (int k = 0; k < SINE_SAMPLES; k++) begin
      convert(amplitude * $sin(2.0 * PI * SINE_CYCLES * k / real'(SINE_SAMPLES)), code);
      $fdisplay(file, "%0d", code);
    end
    $fclose(file);

    $display("conversions = %0d", conversions);
    $finish(0);
  end

endmodule
