`timescale 1ns / 1ps

// Code jump per % of dG at code 16, for the trim procedure's fit
module tb_trim_calibration;

  trim_harness harness ();

  localparam real STEP_PCT = 0.065;

  real shifts[3] = '{0.0, 0.06, -0.06};
  real injected[4] = '{-0.5, -0.25, 0.25, 0.5};
  real sum_product = 0.0;
  real sum_square = 0.0;
  real lowest = 0.0;
  real highest = 0.0;

  initial begin
    foreach (shifts[s]) begin
      harness.bench_model(shifts[s]);
      harness.linear_table(16.0, STEP_PCT);
      harness.restart(11 + s, -1);

      // the breaks of this threshold set, then code 16 alone
      harness.tester.setup(harness.input_noise(), harness.model.noise_latch);
      begin
        int code;
        harness.tester.convert(0.0, code);
      end
      harness.tester.search(0);
      harness.tester.search(1);
      if (harness.tester.failed) $fatal(1, "calibration: %s", harness.tester.failure);
      $display("thresholds %+0.0f mV: search jump change %0.2f and %0.2f LSB, pass mark %0.2f LSB",
               shifts[s] * 1.0e3, harness.tester.search_jump_lsb[0], harness.tester.search_jump_lsb[1],
               harness.tester.FOUND_FRACTION * harness.tester.JUMP_LSB_PER_PCT * 31 * harness.tester.STEP_PCT);

      foreach (injected[i]) begin
        harness.linear_table(16.0 + injected[i] / STEP_PCT, STEP_PCT);
        harness.tester.forget(16);
        harness.tester.measure(16, 1'b0);
        if (harness.tester.failed) $fatal(1, "calibration: %s", harness.tester.failure);
        for (int point = 0; point < 2; point++) begin
          real jump, ratio;
          jump = harness.tester.jump_lsb(16, point);
          ratio = jump / injected[i];
          $display("thresholds %+0.0f mV, dG %+0.2f %%, %s break at %0.4f V: jump %+0.3f LSB, %0.3f LSB per %%",
                   shifts[s] * 1.0e3, injected[i], point == 0 ? "upper" : "lower",
                   harness.tester.break_voltage[point], jump, ratio);
          sum_product += jump * injected[i];
          sum_square += injected[i] * injected[i];
          if (lowest == 0.0 || ratio < lowest) lowest = ratio;
          if (highest == 0.0 || ratio > highest) highest = ratio;
        end
      end
    end

    $display("factor between %0.3f and %0.3f LSB per %%", lowest, highest);
    $display("jump_lsb_per_pct = %0.3f", sum_product / sum_square);
    $finish(0);
  end

endmodule
