`timescale 1ns / 1ps

// Switching activity of the routed logic for its power figure: conversions of a
// full-scale sine at the 1.5 MHz clock, dumped from the first code on. OpenSTA's
// reader takes no $dumpoff, so the dump starts late and the run ends with it.
module tb_activity;

  localparam real PERIOD = 666.7;
  localparam real PHI1_HIGH = 323.3;
  localparam real PHI2_RISE = 328.3;
  localparam real PHI2_HIGH = 333.3;
  localparam int CONVERSIONS = 32;
  // A sine of 7 cycles over the record, so that every code bit toggles.
  localparam real CYCLES = 7.0;

  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic rst_n = 1'b0;
  logic dec_h, dec_l, hold, amp, shift_h, drdy;
  logic [9:0] dout;

  // internal non-overlapping phases
  always begin
    phi1 = 1'b1;
    #(PHI1_HIGH) phi1 = 1'b0;
    #(PHI2_RISE - PHI1_HIGH) phi2 = 1'b1;
    #(PHI2_HIGH) phi2 = 1'b0;
    #(PERIOD - PHI2_RISE - PHI2_HIGH);
  end

  shortcycle_logic_gates dut (
      .phi1, .phi2, .rst_n, .dec_h, .dec_l, .hold, .amp, .shift_h, .dout, .drdy
  );

  residue_stage stage (
      .phi1, .phi2, .hold, .amp, .shift_h, .dec_h, .dec_l
  );

  int codes = 0;

  always @(posedge drdy) begin
    codes++;
    stage.vin = 0.95 * $sin(2.0 * 3.14159265358979 * CYCLES * codes / CONVERSIONS);
    if (codes == 1) $dumpvars(0, tb_activity.dut);
    if (codes == CONVERSIONS + 1) begin
      $display("conversions = %0d", codes - 1);
      $finish;
    end
  end

  initial begin
    $dumpfile("activity.vcd");
    #(2 * PERIOD) rst_n = 1'b1;
    #((CONVERSIONS + 4) * 12 * PERIOD);
    $display("no drdy for %0d conversions", CONVERSIONS);
    $fatal(1, "activity run did not complete");
  end

endmodule
