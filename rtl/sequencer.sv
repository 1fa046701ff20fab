// Conversion sequencer: period counter and switch enables
module sequencer #(
    parameter int CYCLES = 9,
    parameter int PERIOD_BITS = $clog2(CYCLES + 3)
) (
    input  logic                   phi1,
    input  logic                   phi2,
    input  logic                   rst_n,
    output logic [PERIOD_BITS-1:0] period,
    output logic                   hold,
    output logic                   amp,
    output logic                   shift_h
);

  localparam logic [PERIOD_BITS-1:0] LAST_BIT = PERIOD_BITS'(CYCLES + 1);
  localparam logic [PERIOD_BITS-1:0] LAST_PERIOD = PERIOD_BITS'(CYCLES + 2);

  logic                   release_meta;
  logic                   run;
  logic [PERIOD_BITS-1:0] period_next;

  // reset release
  always_ff @(negedge phi2 or negedge rst_n)
    if (!rst_n) begin
      release_meta <= 1'b0;
      run <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      run <= release_meta;
    end

  // period counter and amplify enable
  // The counter waits in the last period until the release has passed both
  // flip-flops, so the first conversion after a reset gets two whole periods
  // of input tracking.
  assign period_next = !run ? LAST_PERIOD
                     : period == LAST_PERIOD ? '0
                     : period + 1'b1;

  always_ff @(posedge phi1 or negedge rst_n)
    if (!rst_n) begin
      period <= LAST_PERIOD;
      amp <= 1'b0;
    end else begin
      period <= period_next;
      amp <= period_next != '0 && period_next < LAST_BIT;
    end

  // hold-phase enables
  // Both are set up as phi2 rises for the phi1 that follows, so they are
  // steady for the whole of every phi1.
  always_ff @(posedge phi2 or negedge rst_n)
    if (!rst_n) begin
      hold <= 1'b0;
      shift_h <= 1'b1;
    end else begin
      hold <= period < LAST_BIT;
      shift_h <= period != LAST_BIT - 1'b1;
    end

endmodule
