# Sequencer and correction logic on the macro's internal phases

current_design shortcycle_logic

# phases
create_clock -name phi1 -period 666.7 -waveform {0 323.3} [get_ports phi1]
create_clock -name phi2 -period 666.7 -waveform {328.3 661.6} [get_ports phi2]

# The phases come from kit cells in the macro's own generator, so an edge of
# one phase is given a few nanoseconds against the other. Paths from an edge
# back to the same edge keep only a little, since both ends see that edge.
set_clock_uncertainty 0.1 [all_clocks]
set_clock_uncertainty 3 -from [get_clocks phi1] -to [get_clocks phi2]
set_clock_uncertainty 3 -from [get_clocks phi2] -to [get_clocks phi1]

# propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# hold and shift_h
# Both gate phi1 switches. They change as phi2 rises and must be in place 30 ns
# before phi1 rises, which leaves that much for the switch-driver buffers.
set_output_delay 30 -clock phi1 -max [get_ports {hold shift_h}]
# No change while phi1 is high, that is, before phi1 falls.
set_output_delay 0 -clock phi1 -clock_fall -min -add_delay [get_ports {hold shift_h}]

# amp
# It gates phi2 switches, changes as phi1 rises and must be in place 30 ns
# before phi2 rises.
set_output_delay 30 -clock phi2 -max [get_ports amp]
# No change while phi2 is high.
set_output_delay 0 -clock phi2 -clock_fall -min -add_delay [get_ports amp]

# latch decisions
# The latches decide about 2 ns after phi1 falls, and the correction adder
# takes them as phi2 falls.
set_input_delay 2 -clock phi1 -clock_fall -max [get_ports {dec_h dec_l}]
# Their NAND latches clear as phi1 rises, 5 ns after phi2 has fallen.
set_input_delay 0 -clock phi1 -min -add_delay [get_ports {dec_h dec_l}]

# code outputs
# dout and drdy change as phi2 falls, and the chip reads them some time after
# drdy. A whole phase is kept outside for the chip's own path.
set_output_delay 333.3 -clock phi2 -clock_fall -max [get_ports {dout[*] drdy}]
# dout holds for a whole conversion and drdy for a period, and the chip reads
# them only after it has seen drdy, so the pins have no hold check.
set_false_path -hold -to [get_ports {dout[*] drdy}]

# reset
# rst_n is asynchronous to both phases. Its release is taken by two flip-flops
# on phi2, and until it has passed them every register but the first loads its
# own reset value, so the release may fall anywhere in a period.
set_false_path -from [get_ports rst_n]
