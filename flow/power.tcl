# Power of the routed logic at typical, with the switching activity of the
# gate-level activity run (OpenSTA)

foreach name {TYPICAL_LIB NETLIST SPEF SDC ACTIVITY} {
  if {![info exists ::env(POWER_$name)]} { error "power.tcl: POWER_$name is not set" }
}

read_liberty $::env(POWER_TYPICAL_LIB)
read_verilog $::env(POWER_NETLIST)
link_design shortcycle_logic

# the routed tree is in the netlist, so the clocks are propagated
set ::clock_tree_built 1
read_sdc $::env(POWER_SDC)
read_spef $::env(POWER_SPEF)
read_vcd -scope tb_activity/dut $::env(POWER_ACTIVITY)

report_activity_annotation -report_unannotated
report_power -digits 6
