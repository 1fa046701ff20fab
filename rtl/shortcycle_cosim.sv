`timescale 1ns / 1ps

// Logic for ngspice's d_cosim. d_cosim maps the ports bit by bit, most
// significant bit first, so an instance lists [phi1 phi2 rst_n dec_h dec_l]
// and [hold amp shift_h drdy dout9 dout8 ... dout0].
// in = {phi1, phi2, rst_n, dec_h, dec_l}, out = {hold, amp, shift_h, drdy, dout[9:0]}
module shortcycle_cosim (
    input  wire [4:0]  in,
    output wire [13:0] out
);

  shortcycle_logic logic_core (
      .phi1(in[4]),
      .phi2(in[3]),
      .rst_n(in[2]),
      .dec_h(in[1]),
      .dec_l(in[0]),
      .hold(out[13]),
      .amp(out[12]),
      .shift_h(out[11]),
      .drdy(out[10]),
      .dout(out[9:0])
  );

endmodule
