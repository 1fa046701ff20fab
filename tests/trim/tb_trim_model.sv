`timescale 1ns / 1ps

// Trim procedure against the model with a parameter file (+params=path)
module tb_trim_model;

  trim_harness harness ();

  // limit in simulated time, about ten times a normal run
  initial begin
    #(2.0e9);
    $fatal(1, "trim procedure still running after 2 s of simulated time");
  end

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file: run with +params=path");
    harness.model.load_parameters(path);
    harness.trim_run(harness.model.seed, -1);
    if (harness.tester.failed) $fatal(1, "trim procedure failed: %s", harness.tester.failure);
    $display("first-cycle breaks at %+0.4f V and %+0.4f V, jump change %0.2f and %0.2f LSB from code 0 to 31",
             harness.tester.break_voltage[0], harness.tester.break_voltage[1],
             harness.tester.search_jump_lsb[0], harness.tester.search_jump_lsb[1]);
    $display("trim_code = %0d", harness.tester.chosen_code);
    $display("estimate_pct = %0.4f", harness.tester.estimate_pct);
    $display("conversions = %0d", harness.tester.conversions);
    $finish(0);
  end

endmodule
