`timescale 1ns / 1ps

// Model and trim procedure on the bench clock
module trim_harness;

  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic rst_n = 1'b0;
  logic drdy = 1'b0;
  logic model_drdy;
  logic [9:0] dout;
  logic [4:0] trim;
  real vin;

  shortcycle_model model (
      .phi1, .phi2, .rst_n, .vin, .trim, .dout, .drdy(model_drdy)
  );

  trim_procedure tester (
      .phi1, .drdy, .dout, .vin, .trim
  );

  // two-phase clock, 666.7 ns period
  always begin
    phi1 = 1'b1;
    #323.3 phi1 = 1'b0;
    #5.0 phi2 = 1'b1;
    #333.4 phi2 = 1'b0;
    #5.0;
  end

  // The tester's capture ends after stream_length codes (all if negative),
  // while the converter keeps converting.
  int stream_length = -1;
  int delivered = 0;

  always @(posedge model_drdy)
    if (stream_length < 0 || delivered < stream_length) begin
      delivered++;
      drdy = 1'b1;
    end

  always @(negedge model_drdy) drdy = 1'b0;

  // input-referred noise of one conversion
  // Cycle k's noise reaches the input divided by 2^k, and nine cycles sum to
  // about a third of its power.
  function automatic real input_noise();
    real cycles = 0.0;
    for (int k = 1; k <= 9; k++) cycles += 1.0 / 4.0 ** k;
    return $sqrt(model.noise_sample * model.noise_sample + model.noise_cycle * model.noise_cycle * cycles);
  endfunction

  // The seed is set as the reset ends, so that a rerun sees the same noise
  // whatever the clock phase at which it started.
  task automatic restart(input int seed, input int length);
    rst_n = 1'b0;
    stream_length = length;
    delivered = 0;
    repeat (2) @(posedge phi1);
    model.seed = seed;
    rst_n = 1'b1;
  endtask

  task automatic trim_run(input int seed, input int length);
    restart(seed, length);
    tester.run(input_noise(), model.noise_latch);
  endtask

  // model for the procedure's own benches
  // The noise is that of the model's nominal test set. The caller fills the
  // dG tables and may move the thresholds.
  task automatic bench_model(input real threshold_shift);
    model.vref = 0.5;
    model.gain_amp_100 = 0.0;
    model.gain_amp_250 = 0.0;
    model.gain_amp_370 = 0.0;
    model.settle_fraction = 0.0;
    model.threshold_h = 0.125 + threshold_shift;
    model.threshold_l = -0.125 + threshold_shift;
    model.threshold_last = 0.0;
    model.noise_sample = 100.0e-6;
    model.noise_cycle = 80.0e-6;
    model.noise_latch = 1.0e-3;
    for (int c = 0; c < 32; c++) begin
      model.ref_upper[c] = 0.0;
      model.ref_lower[c] = 0.0;
    end
  endtask

  // dG falling linearly with the code, through zero at code zero_code
  task automatic linear_table(input real zero_code, input real step_pct);
    for (int c = 0; c < 32; c++) begin
      model.dg_upper[c] = -step_pct * (c - zero_code);
      model.dg_lower[c] = model.dg_upper[c];
    end
  endtask

endmodule
