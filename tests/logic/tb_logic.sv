`timescale 1ns / 1ps

// Behavioural residue stage, driven by the enables as the analog core is
module residue_stage #(
    parameter real TRACK_TAU = 10.0
) (
    input  logic phi1,
    input  logic phi2,
    input  logic hold,
    input  logic amp,
    input  logic shift_h,
    output logic dec_h = 1'b0,
    output logic dec_l = 1'b0
);

  // settings, written by the testbench
  real vin = 0.0;
  real vref = 1.0;
  real threshold_h = 0.25;
  real threshold_l = -0.25;
  int forced_cycle = 0;
  logic [1:0] forced_pair = 2'b00;

  // decisions of the last conversion, 0 to 2 per cycle
  int digits[1:16];
  int last_bit;

  real held = 0.0;
  real out = 0.0;
  real track_start = 0.0;
  int cycle = 0;
  logic tracking;

  // Ch tracks the input through a finite time constant, so a sample taken
  // after a short track is visibly wrong.
  assign tracking = (phi1 === 1'b1 && hold !== 1'b1) || (phi2 === 1'b1 && amp !== 1'b1);

  always @(tracking)
    if (tracking)
      track_start = $realtime;
    else
      held = vin + (held - vin) * $exp(-($realtime - track_start) / TRACK_TAU);

  // hold phase
  always @(posedge phi1) begin
    dec_h = 1'b0;
    dec_l = 1'b0;
    cycle = hold === 1'b1 ? cycle + 1 : 0;
    out = hold === 1'b1 ? held : 0.0;
  end

  // The strobe fires about 1 ns after phi1 falls. Latch H compares with zero
  // while its shift is off.
  always @(negedge phi1) begin : strobe
    real upper;
    logic high, low;
    #1;
    upper = shift_h === 1'b1 ? threshold_h : 0.0;
    high = out > upper;
    low = out > threshold_l;
    if (hold === 1'b1 && cycle == forced_cycle) {high, low} = forced_pair;
    dec_h = high;
    dec_l = low;
    if (hold === 1'b1 && cycle >= 1 && cycle <= 16) begin
      if (shift_h === 1'b1)
        digits[cycle] = high && low ? 2 : high || low ? 1 : 0;
      else
        last_bit = high;
    end
  end

  // amplify phase, with H set and L clear taken as the middle level
  always @(posedge phi2)
    if (amp === 1'b1) begin
      if (dec_h && dec_l) out = 2.0 * held - vref;
      else if (!dec_h && !dec_l) out = 2.0 * held + vref;
      else out = 2.0 * held;
    end

  always @(negedge phi2)
    if (amp === 1'b1) held = out;

endmodule


module tb_logic;

  localparam real PERIOD = 666.7;
  localparam real PHI2_RISE = 328.3;
  localparam real PULSE = 40.0;
  localparam int SWEEP = 200;
  localparam int SEED = 1723;

  int failures = 0;
  int unknowns = 0;
  int seed = SEED;

  // pin clock and the macro's non-overlap generator
  // The pin phases may have a gap (5 ns), touch (0 ns) or overlap (-1 ns).
  real gap = 5.0;
  logic clock_on = 1'b0;
  logic pin_phi1 = 1'b0;
  logic pin_phi2 = 1'b0;
  logic phi1, phi2, phi1_late, phi2_late;

  always begin : phase_one
    real width;
    wait (clock_on);
    width = PHI2_RISE - gap;
    pin_phi1 = 1'b1;
    #(width) pin_phi1 = 1'b0;
    #(PERIOD - width);
  end

  always begin : phase_two
    real width;
    wait (clock_on);
    #(PHI2_RISE);
    forever begin
      width = PERIOD - PHI2_RISE - gap;
      pin_phi2 = 1'b1;
      #(width) pin_phi2 = 1'b0;
      #(PERIOD - width);
    end
  end

  // cross-coupled NOR pair, 3.5 ns feedback delay, so the gap is at least 4 ns
  assign #0.5 phi1 = pin_phi1 & ~phi2_late;
  assign #0.5 phi2 = pin_phi2 & ~phi1_late;
  assign #3.5 phi1_late = phi1;
  assign #3.5 phi2_late = phi2;

  // product logic and stage
  logic rst_n = 1'b1;
  logic dec_h, dec_l, hold, amp, shift_h, drdy;
  logic [9:0] dout;

  // GATES runs the routed netlist of the OpenROAD flow in place of the RTL
`ifdef GATES
  shortcycle_logic_gates dut (
`else
  shortcycle_logic dut (
`endif
      .phi1, .phi2, .rst_n, .dec_h, .dec_l, .hold, .amp, .shift_h, .dout, .drdy
  );

  residue_stage stage (
      .phi1, .phi2, .hold, .amp, .shift_h, .dec_h, .dec_l
  );

  // five-cycle logic and stage for the textbook example
  logic book_dec_h, book_dec_l, book_hold, book_amp, book_shift_h, book_drdy;
  logic [5:0] book_dout;

  shortcycle_logic #(
      .CYCLES(5)
  ) book (
      .phi1, .phi2, .rst_n,
      .dec_h(book_dec_h), .dec_l(book_dec_l),
      .hold(book_hold), .amp(book_amp), .shift_h(book_shift_h),
      .dout(book_dout), .drdy(book_drdy)
  );

  residue_stage book_stage (
      .phi1, .phi2,
      .hold(book_hold), .amp(book_amp), .shift_h(book_shift_h),
      .dec_h(book_dec_h), .dec_l(book_dec_l)
  );

  // phase widths and period count
  // The count is taken from drdy, which rises as phi2 of P10 falls, so it is
  // unknown (-1) from a reset until the first drdy.
  real phi1_rise = 0.0, phi2_rise = 0.0, phi1_width = 0.0, phi2_width = 0.0;
  int period = -1;
  int conversions = 0;

  always @(posedge phi1) begin
    phi1_rise = $realtime;
    if (period >= 0) period = (period + 1) % 12;
  end
  always @(negedge phi1) phi1_width = $realtime - phi1_rise;
  always @(posedge phi2) phi2_rise = $realtime;
  always @(negedge phi2) phi2_width = $realtime - phi2_rise;
  always @(posedge drdy) begin
    period = 10;
    conversions++;
  end
  always @(negedge rst_n) period = -1;

  task automatic miss(input string text);
    failures++;
    $display("MISS %s", text);
  endtask

  // enables never move inside their own phase
  always @(hold or shift_h)
    if (phi1 === 1'b1 && rst_n === 1'b1)
      miss($sformatf("hold or shift_h changed while phi1 was high at %0.1f ns", $realtime));

  always @(amp)
    if (phi2 === 1'b1 && rst_n === 1'b1)
      miss($sformatf("amp changed while phi2 was high at %0.1f ns", $realtime));

  // enable pattern per period
  always @(posedge phi1) begin
    #1;
    if (period >= 0 && rst_n === 1'b1) begin
      if (hold !== (period >= 1 && period <= 10))
        miss($sformatf("hold = %b in phi1 of P%0d", hold, period));
      if (shift_h !== (period != 10))
        miss($sformatf("shift_h = %b in phi1 of P%0d", shift_h, period));
    end
  end

  always @(posedge phi2) begin
    #1;
    if (period >= 0 && rst_n === 1'b1 && amp !== (period >= 1 && period <= 9))
      miss($sformatf("amp = %b in phi2 of P%0d", amp, period));
  end

  function automatic int ideal_code(input real vin);
    return $floor((vin + 1.0) * 512.0);
  endfunction

  // the same recurrence in software, with d = 0 forced in one cycle
  function automatic int reference_code(input real vin, input real low, input real high,
                                        input int cycles, input int forced);
    real residue = vin;
    int code = 0;
    for (int k = 1; k <= cycles; k++) begin
      int d;
      if (k == forced) d = 0;
      else d = residue > high ? 1 : residue > low ? 0 : -1;
      code = 2 * code + d + 1;
      residue = 2.0 * residue - d;
    end
    return code + (residue > 0.0);
  endfunction

  // A random input at least 1e-6 LSB from a code boundary, so that rounding
  // in the stage arithmetic cannot decide a code.
  function automatic real random_input();
    real vin, scaled;
    do begin
      vin = -1.0 + 2.0 * ($unsigned($random(seed)) % 1000000) / 1.0e6
            + 1.0e-7 * ($unsigned($random(seed)) % 9973);
      scaled = (vin + 1.0) * 512.0;
    end while (scaled - $floor(scaled) < 1.0e-6 || scaled - $floor(scaled) > 1.0 - 1.0e-6
               || vin >= 1.0);
    return vin;
  endfunction

  function automatic real random_offset(input real range);
    return range * (2.0 * ($unsigned($random(seed)) % 100001) / 100000.0 - 1.0);
  endfunction

  function automatic int unknown_bits();
    logic [13:0] outputs = {hold, amp, shift_h, drdy, dout};
    int count = 0;
    for (int i = 0; i < 14; i++) if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  // wait for drdy of either logic, at most 14 periods
  task automatic wait_ready(input bit textbook_logic, output bit seen);
    seen = 0;
    fork
      begin
        if (textbook_logic) @(posedge book_drdy);
        else @(posedge drdy);
        seen = 1;
      end
      #(14 * PERIOD);
    join_any
    disable fork;
  endtask

  // One conversion. It is entered just after a drdy (or a reset release), so
  // the settings are in place before the next input sample.
  task automatic convert(input real vin, input real low, input real high, input int forced,
                         input logic [1:0] pair, output int code);
    bit seen;
    stage.vin = vin;
    stage.threshold_l = low;
    stage.threshold_h = high;
    stage.forced_cycle = forced;
    stage.forced_pair = pair;
    wait_ready(0, seen);
    #1;
    code = $isunknown(dout) || !seen ? -1 : int'(dout);
    if (!seen) miss($sformatf("no drdy within 14 periods for vin %0.6f", vin));
  endtask

  task automatic check_ideal(input string label, input real vin, input real low, input real high);
    int code;
    convert(vin, low, high, 0, 2'b00, code);
    if (code != ideal_code(vin))
      miss($sformatf("%s: vin %0.7f thresholds (%0.4f, %0.4f) gave %0d, ideal %0d",
                     label, vin, low, high, code, ideal_code(vin)));
  endtask

  // textbook example, five 1.5-bit cycles and a last bit
  // expected digits as decimal figures, first cycle first
  task automatic textbook(input real low, input real high, input int expected);
    bit seen;
    book_stage.vin = -0.21675;
    book_stage.threshold_l = low;
    book_stage.threshold_h = high;
    wait_ready(1, seen);
    #1;
    if (!seen) miss("no drdy within 14 periods from the five-cycle logic");
    if (book_dout !== 6'b011001)
      miss($sformatf("textbook thresholds (%0.2f, %0.2f) gave %b, expected 011001",
                     low, high, book_dout));
    for (int k = 1; k <= 5; k++)
      if (book_stage.digits[k] != expected / 10 ** (6 - k) % 10)
        miss($sformatf("textbook thresholds (%0.2f, %0.2f) cycle %0d digit %0d, expected %0d",
                       low, high, k, book_stage.digits[k], expected / 10 ** (6 - k) % 10));
    if (book_stage.last_bit != expected % 10)
      miss($sformatf("textbook thresholds (%0.2f, %0.2f) last bit %0d", low, high,
                     book_stage.last_bit));
  endtask

  // reset pulse ending a set time after a phase's rise in a given period
  task automatic reset_pulse(input int target, input int phase, input real offset, input real vin);
    real release_time, ready_time;
    int code;
    bit seen;
    do begin
      @(posedge phi1);
      #0.01;
    end while (period != target);
    if (phase == 2) @(posedge phi2);
    if (phase == 1) offset = offset - 0.01;
    #(offset - PULSE);
    stage.vin = vin;
    stage.threshold_l = -0.25;
    stage.threshold_h = 0.25;
    stage.forced_cycle = 0;
    rst_n = 1'b0;
    #(PULSE);
    if (drdy !== 1'b0) miss($sformatf("drdy = %b at the end of a reset", drdy));
    rst_n = 1'b1;
    release_time = $realtime;
    wait_ready(0, seen);
    ready_time = $realtime;
    #1;
    code = dout;
    if (!seen)
      miss($sformatf("no drdy within 14 periods of a reset ending in P%0d phase %0d", target, phase));
    else if (ready_time - release_time < 12 * PERIOD || ready_time - release_time > 13 * PERIOD + 1.0)
      miss($sformatf("reset ending in P%0d phase %0d + %0.1f ns: drdy %0.1f ns after the release",
                     target, phase, offset, ready_time - release_time));
    if (seen && code != ideal_code(vin))
      miss($sformatf("reset ending in P%0d phase %0d + %0.1f ns: first code %0d, ideal %0d",
                     target, phase, offset, code, ideal_code(vin)));
  endtask

  // time limit in simulated time
  initial begin
    #(30.0e6);
    $display("MISS the bench did not reach its end");
    $fatal(1, "time limit");
  end

  initial begin
    int code, code_low, codes[20];
    real vin, low, high, inputs[20];
    real dc_inputs[8], gaps[3];
    int dc_codes[8];
    bit seen;

    // the converter bench's DC inputs in units of Vref, with their ideal codes
    dc_inputs = '{-0.94, -0.257, -0.243, -0.074, 0.123, 0.243, 0.257, 0.93};
    dc_codes = '{30, 380, 387, 474, 574, 636, 643, 988};
    gaps = '{5.0, 0.0, -1.0};

    // asynchronous reset with the clocks stopped
    #10 rst_n = 1'b0;
    #10;
    unknowns += unknown_bits();
    if ({hold, amp, shift_h, drdy, dout} !== 14'b00100000000000)
      miss($sformatf("outputs after reset: hold %b amp %b shift_h %b drdy %b dout %b",
                     hold, amp, shift_h, drdy, dout));

    clock_on = 1'b1;
    #(2 * PERIOD + 100.0);
    rst_n = 1'b1;

    // textbook example, and the same input through the product
    // Nyquist-rate A/D Converters (lecture notes), "Digital error correction – example"
    fork
      begin
        textbook(-0.25, 0.25, 101201);
        textbook(-0.30, 0.10, 102001);
        textbook(-0.10, 0.30, 021121);
      end
      begin
        convert(-0.21675, -0.25, 0.25, 0, 2'b00, code);
        if (code != 401) miss($sformatf("-0.21675 with thresholds +-0.25 gave %0d, expected 401", code));
        convert(-0.21675, -0.30, 0.10, 0, 2'b00, code);
        if (code != 401) miss($sformatf("-0.21675 with thresholds (-0.30, 0.10) gave %0d, expected 401", code));
        convert(-0.21675, -0.10, 0.30, 0, 2'b00, code);
        if (code != 401) miss($sformatf("-0.21675 with thresholds (-0.10, 0.30) gave %0d, expected 401", code));
      end
    join

    // DC inputs of the converter bench, in units of Vref
    for (int i = 0; i < 8; i++) begin
      if (ideal_code(dc_inputs[i]) != dc_codes[i])
        miss($sformatf("ideal code of %0.3f is %0d, expected %0d", dc_inputs[i],
                       ideal_code(dc_inputs[i]), dc_codes[i]));
      check_ideal("dc input", dc_inputs[i], -0.25, 0.25);
    end

    // input sweep, nominal and moved thresholds
    for (int i = 0; i < SWEEP; i++) check_ideal("sweep", random_input(), -0.25, 0.25);
    for (int i = 0; i < SWEEP; i++) begin
      vin = random_input();
      low = -0.25 + random_offset(0.12);
      high = 0.25 + random_offset(0.12);
      check_ideal("sweep, moved thresholds", vin, low, high);
    end
    for (int i = 0; i < 40; i++) begin
      vin = random_input();
      low = i % 2 ? -0.13 : -0.37;
      high = i % 4 >= 2 ? 0.13 : 0.37;
      check_ideal("sweep, threshold corners", vin, low, high);
    end

    // H set with L clear decodes as d = 0
    foreach (dc_inputs[i])
      for (int cycle = 1; cycle <= 9; cycle += 2) begin
        vin = i % 2 ? dc_inputs[i] : 0.001 * (i - 4);
        convert(vin, -0.25, 0.25, cycle, 2'b10, code);
        convert(vin, -0.25, 0.25, cycle, 2'b01, code_low);
        if (code != code_low || code != reference_code(vin, -0.25, 0.25, 9, cycle))
          miss($sformatf("vin %0.4f with H set, L clear in cycle %0d gave %0d, with d = 0 %0d, reference %0d",
                         vin, cycle, code, code_low, reference_code(vin, -0.25, 0.25, 9, cycle)));
      end

    // pin clocks with a gap, touching and overlapping
    foreach (inputs[i]) inputs[i] = random_input();
    foreach (gaps[g]) begin
      gap = gaps[g];
      // let both phase generators take up the new gap
      convert(0.0, -0.25, 0.25, 0, 2'b00, code);
      foreach (inputs[i]) begin
        convert(inputs[i], -0.25, 0.25, 0, 2'b00, code);
        if (g == 0) codes[i] = code;
        else if (code != codes[i])
          miss($sformatf("pin gap %0.0f ns: vin %0.6f gave %0d, with a 5 ns gap %0d",
                         gap, inputs[i], code, codes[i]));
        if (code != ideal_code(inputs[i]))
          miss($sformatf("pin gap %0.0f ns: vin %0.6f gave %0d, ideal %0d",
                         gap, inputs[i], code, ideal_code(inputs[i])));
      end
    end
    gap = 5.0;
    convert(0.0, -0.25, 0.25, 0, 2'b00, code);

    // reset pulses ending at points of a conversion
    reset_pulse(3, 1, 100.0, 0.9);
    reset_pulse(5, 1, phi1_width + 2.0, -0.9);
    reset_pulse(6, 2, 150.0, 0.6);
    reset_pulse(7, 2, phi2_width - 10.0, -0.6);
    reset_pulse(10, 2, phi2_width + 1.0, 0.3);
    reset_pulse(11, 1, 50.0, -0.3);
    reset_pulse(0, 2, phi2_width - 10.0, 0.95);
    reset_pulse(1, 1, 60.0, -0.95);
    reset_pulse(9, 2, phi2_width - 1.0, 0.45);

    // asynchronous reset with the clocks running
    @(posedge phi2);
    #100 rst_n = 1'b0;
    #5;
    unknowns += unknown_bits();
    #(PULSE) rst_n = 1'b1;
    wait_ready(0, seen);
    #1;
    unknowns += unknown_bits();

    $display("%0d conversions, %0.3f ms simulated", conversions, $realtime * 1.0e-6);
    failures += unknowns;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $finish(0);
  end

endmodule
