// Decision capture and correction adder
module correction #(
    parameter int CYCLES = 9,
    parameter int PERIOD_BITS = $clog2(CYCLES + 3)
) (
    input  logic                   phi2,
    input  logic                   rst_n,
    input  logic [PERIOD_BITS-1:0] period,
    input  logic                   dec_h,
    input  logic                   dec_l,
    output logic [CYCLES:0]        dout,
    output logic                   drdy
);

  localparam logic [PERIOD_BITS-1:0] LAST_BIT = PERIOD_BITS'(CYCLES + 1);

  logic [1:0]      digit;
  logic [CYCLES:0] sum;

  // 1.5-bit digit
  // H set with L clear only comes from crossed latch offsets near zero. The
  // reference switches take it as the middle level, so the adder must as well.
  always_comb
    case ({dec_h, dec_l})
      2'b11:   digit = 2'd2;
      2'b00:   digit = 2'd0;
      default: digit = 2'd1;
    endcase

  // accumulate, weight 2 per cycle
  always_ff @(negedge phi2 or negedge rst_n)
    if (!rst_n) begin
      sum <= '0;
      dout <= '0;
      drdy <= 1'b0;
    end else begin
      drdy <= 1'b0;
      if (period == 1)
        sum <= (CYCLES + 1)'(digit);
      else if (period != 0 && period < LAST_BIT)
        sum <= {sum[CYCLES-1:0], 1'b0} + (CYCLES + 1)'(digit);
      else if (period == LAST_BIT) begin
        dout <= sum + (CYCLES + 1)'(dec_h);
        drdy <= 1'b1;
      end
    end

endmodule
