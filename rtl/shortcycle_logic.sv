// The converter's logic runs on the internal non-overlapping phases. A period
// counter steps through the twelve periods of a conversion and sets up the
// hold, amplify and threshold-shift enables one phase ahead of their use. The
// latch decisions are taken as phi2 falls, added with a weight of two per
// cycle, and the last bit of latch H completes the code in dout with a drdy
// pulse one period long.
module shortcycle_logic #(
    parameter int CYCLES = 9
) (
    input  logic            phi1,
    input  logic            phi2,
    input  logic            rst_n,
    input  logic            dec_h,
    input  logic            dec_l,
    output logic            hold,
    output logic            amp,
    output logic            shift_h,
    output logic [CYCLES:0] dout,
    output logic            drdy
);

  localparam int PERIOD_BITS = $clog2(CYCLES + 3);

  logic [PERIOD_BITS-1:0] period;

  sequencer #(
      .CYCLES(CYCLES),
      .PERIOD_BITS(PERIOD_BITS)
  ) sequencer (
      .phi1,
      .phi2,
      .rst_n,
      .period,
      .hold,
      .amp,
      .shift_h
  );

  correction #(
      .CYCLES(CYCLES),
      .PERIOD_BITS(PERIOD_BITS)
  ) correction (
      .phi2,
      .rst_n,
      .period,
      .dec_h,
      .dec_l,
      .dout,
      .drdy
  );

endmodule
