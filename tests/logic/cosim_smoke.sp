shortcycle logic through d_cosim, smoke test
* Run by hand from build/work/logic after `make cosim`. With dec_h low and
* dec_l high every cycle decides d = 0 and the last bit is 0, so the code is 511.

vphi1 phi1 0 pulse(0 1.2 0 1n 1n 323.3n 666.7n)
vphi2 phi2 0 pulse(0 1.2 328.3n 1n 1n 333.3n 666.7n)
vrst rst_n 0 pwl(0 0 1u 0 1.001u 1.2)
vdech dec_h 0 0
vdecl dec_l 0 1.2

* logic
abridge [phi1 phi2 rst_n dec_h dec_l] [d_phi1 d_phi2 d_rst_n d_dec_h d_dec_l] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6
alogic [d_phi1 d_phi2 d_rst_n d_dec_h d_dec_l]
+ [d_hold d_amp d_shift_h d_drdy d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] shortcycle_logic
.model shortcycle_logic d_cosim simulation="ivlng" sim_args=["../../cosim/shortcycle_cosim.vvp"]

* outputs as 0 or 1 V
aout [d_hold d_amp d_shift_h d_drdy d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [hold amp shift_h drdy b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1
bcode code 0 v=512*v(b9)+256*v(b8)+128*v(b7)+64*v(b6)+32*v(b5)+16*v(b4)+8*v(b3)+4*v(b2)+2*v(b1)+v(b0)

.control
set num_threads=1
tran 2n 11u
meas tran drdy_rise when v(drdy)=0.5 rise=1
meas tran code_at_drdy find v(code) at=9.5u
meas tran hold_in_p1 find v(hold) at=3.0u
let ready_after_release = (drdy_rise - 1e-6) / 666.7e-9
print ready_after_release
if abs(code_at_drdy - 511) < 0.5 & ready_after_release > 12 & ready_after_release < 13
  echo smoke test passed
else
  echo smoke test failed
end
.endc
.end
