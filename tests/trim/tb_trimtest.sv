`timescale 1ns / 1ps

// Trim procedure against the model: recovery, crossings and cut streams
module tb_trimtest;

  trim_harness harness ();

  localparam real STEP_PCT = 0.065;
  localparam int CODES = 32;

  // worse of the two breaks
  function automatic real table_error(input int code);
    real upper = harness.model.dg_upper[code];
    real lower = harness.model.dg_lower[code];
    if (upper < 0.0) upper = -upper;
    if (lower < 0.0) lower = -lower;
    return upper > lower ? upper : lower;
  endfunction

  function automatic int best_code();
    int best = 0;
    for (int c = 1; c < CODES; c++) if (table_error(c) < table_error(best)) best = c;
    return best;
  endfunction

  function automatic string outcome();
    if (harness.tester.failed) return $sformatf("failed: %s", harness.tester.failure);
    return $sformatf("code %0d, estimate %+0.4f %%, %0d conversions", harness.tester.chosen_code,
                     harness.tester.estimate_pct, harness.tester.conversions);
  endfunction

  // limit in simulated time
  initial begin
    #(10.0e9);
    $display("the bench did not reach its end");
    $fatal(1, "time limit");
  end

  real injected[2] = '{0.5, -0.5};
  real shifts[3] = '{0.0, 0.06, -0.06};
  real crossings[4] = '{12.1, 12.9, 19.9, 19.1};
  string phases[4] = '{"break search", "bisection ramp", "neighbour comparison", "one code short"};

  int error_steps = 0;
  real worst_residual = 0.0;
  int rejected = 0;
  int seed = 1;
  bit whole_accepted;
  int stream, search_end, bisection_end, whole_code, whole_seed;
  int cuts[4];

  initial begin
    // recovery with dG of +-0.5 % injected at code 16
    foreach (injected[i])
      foreach (shifts[s]) begin
        int error;
        harness.bench_model(shifts[s]);
        harness.linear_table(16.0 + injected[i] / STEP_PCT, STEP_PCT);
        harness.trim_run(seed++, -1);
        error = harness.tester.failed ? CODES : harness.tester.chosen_code - best_code();
        if (error < 0) error = -error;
        if (error > error_steps) error_steps = error;
        $display("dG(16) %+0.2f %%, thresholds %+0.0f mV: best code %0d, %s", injected[i], shifts[s] * 1.0e3,
                 best_code(), outcome());
        if (i == 0 && s == 0) begin
          whole_seed = seed - 1;
          stream = harness.tester.conversions;
          search_end = harness.tester.search_conversions;
          bisection_end = harness.tester.bisection_conversions;
          whole_code = harness.tester.failed ? -1 : harness.tester.chosen_code;
        end
      end
    $display("error_steps = %0d", error_steps);

    // zero crossing 0.1 and 0.9 of a step above code 12 and below code 20,
    // residual in local steps
    foreach (crossings[i]) begin
      real residual;
      int below;
      harness.bench_model(0.0);
      harness.linear_table(crossings[i], STEP_PCT);
      harness.trim_run(seed++, -1);
      below = $floor(crossings[i]);
      if (harness.tester.failed) residual = CODES;
      else residual = table_error(harness.tester.chosen_code)
                      / (harness.model.dg_upper[below] - harness.model.dg_upper[below + 1]);
      if (residual > worst_residual) worst_residual = residual;
      $display("zero crossing at %0.1f: %s, residual %0.2f steps", crossings[i], outcome(), residual);
    end
    $display("crossing_residual_steps = %0.2f", worst_residual);

    // The first recovery case again, with its stream cut in each phase and
    // once with exactly as many codes as it used.
    cuts = '{search_end / 2, (search_end + bisection_end) / 2, (bisection_end + stream) / 2, stream - 1};
    harness.bench_model(0.0);
    harness.linear_table(16.0 + injected[0] / STEP_PCT, STEP_PCT);
    foreach (cuts[i]) begin
      bit in_phase;
      in_phase = i == 0 ? cuts[i] < search_end
             : i == 1 ? cuts[i] >= search_end && cuts[i] < bisection_end
             : cuts[i] >= bisection_end && cuts[i] < stream;
      harness.trim_run(whole_seed, cuts[i]);
      if (in_phase && harness.tester.failed) rejected++;
      if (in_phase)
        $display("stream cut at %0d of %0d codes (%s): %s", cuts[i], stream, phases[i], outcome());
      else
        $display("stream cut at %0d of %0d codes is not in the %s", cuts[i], stream, phases[i]);
    end
    harness.trim_run(whole_seed, stream);
    whole_accepted = !harness.tester.failed && harness.tester.chosen_code == whole_code;
    $display("whole stream of %0d codes: %s", stream, outcome());

    $display("truncated_rejected = %0d", rejected == 4 && whole_accepted);
    $finish(0);
  end

endmodule
