`timescale 1ns / 1ps

// The tester's gain trim, which sees only the converter's codes. A coarse
// sweep at trim codes 0 and 31 finds each first-cycle break as the place where
// the code jump changes most between the two codes. At a trim code, dG is then
// estimated from the jump of the code across each break on a fine ramp, the
// code is bisected on the sign of the worse break, and of the two codes beside
// the sign change the one with the smaller |dG| is kept.
module trim_procedure #(
    parameter real VREF = 0.5,
    parameter real STEP_PCT = 0.065,
    parameter real JUMP_LSB_PER_PCT = -2.29,
    parameter real TARGET_LSB = 0.02,
    parameter int STALL_PERIODS = 30
) (
    input  logic       phi1,
    input  logic       drdy,
    input  logic [9:0] dout,
    output real        vin = 0.0,
    output logic [4:0] trim = 5'd16
);

  localparam real LSB = 2.0 * VREF / 1024.0;
  localparam int CODES = 32;

  // break search, on a grid of SEARCH_STEP_LSB
  localparam real SEARCH_CENTRE = VREF / 4.0;
  localparam real SEARCH_HALF_SPAN = 0.065;
  localparam real SEARCH_STEP_LSB = 0.25;
  localparam int SEARCH_WINDOW = 48;
  localparam int SEARCH_GUARD = 8;
  localparam int SEARCH_POINTS = 2 * (SEARCH_WINDOW + SEARCH_GUARD) + 1
                                 + int'(2.0 * SEARCH_HALF_SPAN / (SEARCH_STEP_LSB * LSB));
  localparam real FOUND_FRACTION = 0.8;

  // fine ramp, distances from the break in LSB
  localparam real FAR_LSB = 20.0;
  localparam int CLUSTER = 64;
  localparam real DECIDED_SIGMAS = 4.0;
  localparam int MAX_PASSES = 400;

  // results
  int chosen_code;
  real estimate_pct;
  int conversions;
  bit failed;
  string failure;
  real break_voltage[2];
  real search_jump_lsb[2];
  int search_conversions;
  int bisection_conversions;
  real guard_lsb;
  real code_variance;

  // sums per trim code, break point (0 upper, 1 lower) and side (0 below, 1 above)
  real sum_x[CODES][2][2];
  real sum_y[CODES][2][2];
  real sum_xx[CODES][2][2];
  real sum_xy[CODES][2][2];
  int count[CODES][2][2];
  int passes[CODES];

  // code stream
  int drdy_seen = 0;
  int periods = 0;

  always @(posedge drdy) drdy_seen++;
  always @(posedge phi1) periods++;

  task automatic fail(input string text);
    if (!failed) begin
      failed = 1'b1;
      failure = $sformatf("%s (after %0d conversions)", text, conversions);
    end
  endtask

  // The code of the conversion that samples vin set now arrives with the next
  // drdy, so back-to-back calls right after a drdy keep the stream full.
  // Icarus cannot wait on automatic variables, so the marks are static.
  int drdy_mark;
  int period_mark;

  task automatic convert(input real voltage, output int code);
    code = -1;
    if (failed) return;
    drdy_mark = drdy_seen;
    period_mark = periods;
    vin = voltage;
    wait (drdy_seen != drdy_mark || periods - period_mark >= STALL_PERIODS);
    if (drdy_seen == drdy_mark) begin
      fail($sformatf("no drdy within %0d clock periods", STALL_PERIODS));
      return;
    end
    #1;
    conversions++;
    if ($isunknown(dout)) begin
      fail($sformatf("unknown code %b", dout));
      return;
    end
    code = int'(dout);
  endtask

  task automatic set_trim(input int code);
    trim = 5'(code);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // straight-line fit, value at x0
  function automatic real line_at(input real x0, input real n, input real sx, input real sy,
                                  input real sxx, input real sxy);
    real mean_x = sx / n;
    real mean_y = sy / n;
    return mean_y + (sxy - n * mean_x * mean_y) / (sxx - n * mean_x * mean_x) * (x0 - mean_x);
  endfunction

  // break search

  // Sweep one side at codes 0 and 31 and take the break where the jump at
  // code 0 less the jump at code 31 is most negative, because dG falls as the
  // code rises. Each jump comes from lines fitted on SEARCH_WINDOW points
  // either side, clear of the candidate by SEARCH_GUARD points to stay out of
  // the latch noise. The pass mark is FOUND_FRACTION of the jump change that
  // the fine ramp's factor gives over the trim range. A first-cycle break
  // exceeds it, and a second-cycle break stays below it as long as both latch
  // thresholds lie inside the sweep.
  task automatic search(input int side);
    real sign = side == 0 ? 1.0 : -1.0;
    real first = sign * SEARCH_CENTRE - SEARCH_HALF_SPAN
                 - (SEARCH_WINDOW + SEARCH_GUARD) * SEARCH_STEP_LSB * LSB;
    real expected = JUMP_LSB_PER_PCT * (CODES - 1) * STEP_PCT;
    real best = 0.0;
    int best_point = -1;
    real sum_code[2][SEARCH_POINTS + 1];
    real sum_product[2][SEARCH_POINTS + 1];

    // running sums over the grid index
    for (int end_code = 0; end_code < 2; end_code++) begin
      set_trim(end_code == 0 ? 0 : CODES - 1);
      sum_code[end_code][0] = 0.0;
      sum_product[end_code][0] = 0.0;
      for (int i = 0; i < SEARCH_POINTS; i++) begin
        int code_read;
        convert(first + i * SEARCH_STEP_LSB * LSB, code_read);
        if (failed) return;
        sum_code[end_code][i + 1] = sum_code[end_code][i] + code_read;
        sum_product[end_code][i + 1] = sum_product[end_code][i] + i * code_read;
      end
    end

    for (int p = SEARCH_WINDOW + SEARCH_GUARD; p <= SEARCH_POINTS - SEARCH_WINDOW - SEARCH_GUARD; p++) begin
      real jump[2];
      for (int end_code = 0; end_code < 2; end_code++) begin
        real value[2];
        for (int half = 0; half < 2; half++) begin
          int low = half == 0 ? p - SEARCH_GUARD - SEARCH_WINDOW : p + SEARCH_GUARD;
          int high = low + SEARCH_WINDOW;
          real n = SEARCH_WINDOW;
          real sx = (real'(high) * (high - 1) - real'(low) * (low - 1)) / 2.0;
          real sxx = (real'(high) * (high - 1) * (2 * high - 1) - real'(low) * (low - 1) * (2 * low - 1)) / 6.0;
          value[half] = line_at(p - 0.5, n, sx, sum_code[end_code][high] - sum_code[end_code][low], sxx,
                                sum_product[end_code][high] - sum_product[end_code][low]);
        end
        jump[end_code] = value[1] - value[0];
      end
      if (jump[0] - jump[1] < best) begin
        best = jump[0] - jump[1];
        best_point = p;
      end
    end

    search_jump_lsb[side] = best;
    if (best > FOUND_FRACTION * expected) begin
      fail($sformatf("no first-cycle break between %0.3f and %0.3f V (largest jump change %0.2f LSB, expected %0.2f)",
                     sign * SEARCH_CENTRE - SEARCH_HALF_SPAN, sign * SEARCH_CENTRE + SEARCH_HALF_SPAN,
                     best, expected));
      return;
    end
    break_voltage[side] = first + (best_point - 0.5) * SEARCH_STEP_LSB * LSB;
  endtask

  // fine estimate

  // Each side of a break gets two clusters of points, beyond the guard and
  // ending FAR_LSB out, and the line through them is extrapolated to the break.
  // A cluster's points spread as the sum of two uniform draws over one LSB, so
  // the quantization staircase averages out of its mean whatever its phase.
  function automatic real cluster_offset(input int index);
    real t = (index + 1) * 0.7548776662466927;
    real u = (index + 1) * 0.5698402909980532;
    return t - $floor(t) + u - $floor(u);
  endfunction

  task automatic ramp_pass(input int code, input int point);
    real distance[2][CLUSTER];
    int first_index = passes[code] * CLUSTER;

    // insertion sort, so that each cluster is a ramp
    for (int cluster = 0; cluster < 2; cluster++)
      for (int k = 0; k < CLUSTER; k++) begin
        real x = (cluster == 0 ? guard_lsb : FAR_LSB - 2.0) + cluster_offset(first_index + k);
        int i = k;
        while (i > 0 && distance[cluster][i - 1] > x) begin
          distance[cluster][i] = distance[cluster][i - 1];
          i--;
        end
        distance[cluster][i] = x;
      end

    // ramp upwards: far below, near below, near above, far above
    for (int step = 0; step < 4 * CLUSTER; step++) begin
      int side = step / (2 * CLUSTER);
      int k = step % CLUSTER;
      int cluster = step / CLUSTER == 1 || step / CLUSTER == 2 ? 0 : 1;
      real x = distance[cluster][side == 0 ? CLUSTER - 1 - k : k];
      int code_read;
      convert(break_voltage[point] + (side == 0 ? -x : x) * LSB, code_read);
      if (failed) return;
      count[code][point][side]++;
      sum_x[code][point][side] += x;
      sum_y[code][point][side] += code_read;
      sum_xx[code][point][side] += x * x;
      sum_xy[code][point][side] += x * code_read;
    end
  endtask

  // code jump across a break in LSB, and its standard error from the noise
  function automatic real jump_lsb(input int code, input int point);
    real value[2];
    foreach (value[side])
      value[side] = line_at(0.0, count[code][point][side], sum_x[code][point][side],
                            sum_y[code][point][side], sum_xx[code][point][side], sum_xy[code][point][side]);
    return value[1] - value[0];
  endfunction

  function automatic real jump_sigma(input int code, input int point);
    real variance = 0.0;
    for (int side = 0; side < 2; side++) begin
      real n = count[code][point][side];
      real mean_x = sum_x[code][point][side] / n;
      variance += code_variance * (1.0 / n + mean_x * mean_x / (sum_xx[code][point][side] - n * mean_x * mean_x));
    end
    return $sqrt(variance);
  endfunction

  function automatic bit precise(input int code);
    return passes[code] > 0 && jump_sigma(code, 0) <= TARGET_LSB && jump_sigma(code, 1) <= TARGET_LSB;
  endfunction

  function automatic bit decided(input int code);
    real upper, lower;
    if (passes[code] == 0) return 1'b0;
    upper = jump_lsb(code, 0);
    lower = jump_lsb(code, 1);
    return (upper > 0.0) == (lower > 0.0)
           && magnitude(upper) >= DECIDED_SIGMAS * jump_sigma(code, 0)
           && magnitude(lower) >= DECIDED_SIGMAS * jump_sigma(code, 1);
  endfunction

  // dG of the worse break, %
  function automatic real gain_error_pct(input int code);
    real upper = jump_lsb(code, 0) / JUMP_LSB_PER_PCT;
    real lower = jump_lsb(code, 1) / JUMP_LSB_PER_PCT;
    return magnitude(upper) >= magnitude(lower) ? upper : lower;
  endfunction

  // Passes over both breaks until the estimate is precise, or for the
  // bisection until its sign is certain.
  task automatic measure(input int code, input bit sign_only);
    set_trim(code);
    while (!failed && !precise(code) && !(sign_only && decided(code))) begin
      if (passes[code] >= MAX_PASSES) begin
        fail($sformatf("code %0d still short of %0.3f LSB after %0d passes", code, TARGET_LSB, passes[code]));
        return;
      end
      ramp_pass(code, 0);
      ramp_pass(code, 1);
      passes[code]++;
    end
  endtask

  task automatic forget(input int code);
    passes[code] = 0;
    for (int point = 0; point < 2; point++)
      for (int side = 0; side < 2; side++) begin
        count[code][point][side] = 0;
        sum_x[code][point][side] = 0.0;
        sum_y[code][point][side] = 0.0;
        sum_xx[code][point][side] = 0.0;
        sum_xy[code][point][side] = 0.0;
      end
  endtask

  task automatic setup(input real noise_v, input real latch_noise_v);
    failed = 1'b0;
    failure = "";
    conversions = 0;
    chosen_code = -1;
    estimate_pct = 0.0;
    search_conversions = 0;
    bisection_conversions = 0;
    for (int c = 0; c < CODES; c++) forget(c);
    code_variance = (noise_v / LSB) * (noise_v / LSB) + 1.0 / 12.0;
    guard_lsb = 2.0 + 3.0 * latch_noise_v / LSB;
  endtask

  // the procedure

  // noise_v: input-referred rms noise of one conversion; latch_noise_v: rms
  // noise of the first-cycle decision, which blurs each break.
  task automatic run(input real noise_v, input real latch_noise_v);
    int low, high, code;

    setup(noise_v, latch_noise_v);

    // one code to line up with the stream
    convert(0.0, code);

    search(0);
    search(1);
    search_conversions = conversions;

    // The ends are taken as the sign change's bounds without a measurement.
    // If dG never changes sign the bisection ends beside 0 or 31 and the
    // comparison below picks the end code.
    low = 0;
    high = CODES - 1;
    while (!failed && high - low > 1) begin
      int middle = (low + high) / 2;
      measure(middle, 1'b1);
      if (failed) break;
      if (gain_error_pct(middle) > 0.0) low = middle;
      else high = middle;
    end
    bisection_conversions = conversions;

    measure(low, 1'b0);
    measure(high, 1'b0);
    if (failed) return;

    chosen_code = magnitude(gain_error_pct(high)) < magnitude(gain_error_pct(low)) ? high : low;
    estimate_pct = gain_error_pct(chosen_code);
    set_trim(chosen_code);
  endtask

endmodule
