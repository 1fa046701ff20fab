# Logic through the kit's stock OpenROAD flow, its figures and the gate-level bench

FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/build/flow
FLOW_STEM := ihp-sg13g2/shortcycle_logic/base
FLOW_RESULTS := $(FLOW_WORK)/results/$(FLOW_STEM)
FLOW_REPORTS := $(FLOW_WORK)/reports/$(FLOW_STEM)
FLOW_LOGS := $(FLOW_WORK)/logs/$(FLOW_STEM)
FLOW_SOURCES := $(LOGIC_RTL) flow/config.mk flow/constraint.sdc flow/shortcycle.tcl
KIT_VERILOG := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: flow flow-bench logic-bench-gates

flow: $(FLOW_REPORTS)/6_corner_slack.rpt

# ORFS does not notice a changed configuration, so every change reruns the whole flow.
# The outer make's flags stay out of it.
$(FLOW_REPORTS)/6_corner_slack.rpt: $(FLOW_SOURCES)
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) FLOW_HOME=$(FLOW_HOME) \
	  NUM_CORES=2 > $(FLOW_WORK)/flow.log 2>&1 \
	  || { rm -f $@; tail -n 40 $(FLOW_WORK)/flow.log >&2; echo "flow failed, see $(FLOW_WORK)/flow.log" >&2; exit 1; }
	@test -s $@ || { echo "flow wrote no corner slack report" >&2; exit 1; }

flow-bench: flow build/logic/power.rpt
	@python3 tools/flow_figures.py --slack $(FLOW_REPORTS)/6_corner_slack.rpt \
	  --route-log $(FLOW_LOGS)/5_2_route.log --power build/logic/power.rpt

# The gate netlist takes a module name of its own, because the textbook instance
# of the bench stays RTL at five cycles.
build/logic/shortcycle_logic_gates.v: $(FLOW_REPORTS)/6_corner_slack.rpt
	@mkdir -p $(@D)
	@sed 's/^module shortcycle_logic\b/module shortcycle_logic_gates/' $(FLOW_RESULTS)/6_final.v > $@
	@grep -q '^module shortcycle_logic_gates' $@ || { echo "no shortcycle_logic in the final netlist" >&2; exit 1; }

# Icarus says sorry for some specify paths of the kit's models, which a run without
# -gspecify does not use, so its messages go to a log that is shown on failure.
logic-bench-gates: $(LOGIC_RTL) tests/logic/tb_logic.sv build/logic/shortcycle_logic_gates.v
	@iverilog -g2012 -DGATES -o build/logic/tb_logic_gates.vvp $^ \
	  $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v 2> build/logic/iverilog_gates.log \
	  || { cat build/logic/iverilog_gates.log >&2; exit 1; }
	@cd build/logic && { vvp -n tb_logic_gates.vvp > bench_gates.log; status=$$?; cat bench_gates.log; \
	  if [ $$status -ne 0 ] || ! tail -n 1 bench_gates.log | grep -q '^unknown_outputs = 0$$' \
	    || ! grep -q '^failures = 0$$' bench_gates.log; then \
	    echo "gate-level logic bench failed or did not complete" >&2; exit 1; fi; }

# Power of the routed logic at typical (1.2 V, 25 C) and the 1.5 MHz clock, with the switching activity
# of 32 conversions of a full-scale sine on the routed netlist
KIT_LIB := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

build/logic/activity.vcd: tests/logic/tb_activity.sv tests/logic/tb_logic.sv build/logic/shortcycle_logic_gates.v
	@rm -f $@
	@iverilog -g2012 -s tb_activity -o build/logic/tb_activity.vvp $^ \
	  $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v 2> build/logic/iverilog_activity.log \
	  || { cat build/logic/iverilog_activity.log >&2; exit 1; }
	@cd build/logic && { vvp -n tb_activity.vvp > activity.log; status=$$?; \
	  if [ $$status -ne 0 ] || ! grep -q '^conversions = 32$$' activity.log; then \
	    cat activity.log >&2; rm -f activity.vcd; echo "logic activity run did not complete" >&2; exit 1; fi; }

build/logic/power.rpt: build/logic/activity.vcd flow/power.tcl $(FLOW_REPORTS)/6_corner_slack.rpt
	@POWER_TYPICAL_LIB=$(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib POWER_NETLIST=$(FLOW_RESULTS)/6_final.v \
	  POWER_SPEF=$(FLOW_RESULTS)/6_final.spef POWER_SDC=$(CURDIR)/flow/constraint.sdc POWER_ACTIVITY=$< \
	  sta -no_init -exit flow/power.tcl > $@.log 2>&1 || { cat $@.log >&2; rm -f $@; exit 1; }
	@mv $@.log $@
