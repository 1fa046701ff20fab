# Sequencer and correction logic: d_cosim build, testbench and lint

LOGIC_RTL := rtl/sequencer.sv rtl/correction.sv rtl/shortcycle_logic.sv

.PHONY: cosim logic-bench logic-lint

cosim: build/cosim/shortcycle_cosim.vvp

build/cosim/shortcycle_cosim.vvp: $(LOGIC_RTL) rtl/shortcycle_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The run counts as complete only when its last line is the unknown-output figure.
logic-bench: $(LOGIC_RTL) tests/logic/tb_logic.sv
	@mkdir -p build/logic
	@iverilog -g2012 -o build/logic/tb_logic.vvp $^
	@cd build/logic && { vvp -n tb_logic.vvp > bench.log; status=$$?; cat bench.log; \
	  if [ $$status -ne 0 ] || ! tail -n 1 bench.log | grep -q '^unknown_outputs = [0-9]*$$'; then \
	    echo "logic bench did not complete" >&2; exit 1; fi; }

logic-lint: $(LOGIC_RTL)
	@mkdir -p build/logic
	yosys -q -l build/logic/lint.log -p 'read_slang $^; hierarchy -top shortcycle_logic; synth -top shortcycle_logic'
