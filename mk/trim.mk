# Tester's trim procedure against the real-number model

TRIM_RTL := $(LOGIC_RTL) rtl/shortcycle_model.sv rtl/trim_procedure.sv tests/trim/trim_harness.sv

.PHONY: trimtest-bench trim-model trim-calibration

# The trim and convert benches call trim-model at several corners at once, so
# the image is renamed into place and each run keeps its log to itself.
build/trim/%.vvp: $(TRIM_RTL) tests/trim/%.sv
	@mkdir -p $(@D)
	@iverilog -g2012 -o $@.$$$$ $^ && mv -f $@.$$$$ $@

# The run counts as complete only when its last line is the truncation figure.
trimtest-bench: build/trim/tb_trimtest.vvp
	@cd build/trim && { vvp -n tb_trimtest.vvp > trimtest.log; status=$$?; cat trimtest.log; \
	  if [ $$status -ne 0 ] || ! tail -n 1 trimtest.log | grep -q '^truncated_rejected = [01]$$'; then \
	    echo "trimtest bench did not complete" >&2; exit 1; fi; }

# make trim-model PARAMS=path: the procedure's code for one parameter set, with a
# relative path taken from the project root
trim-model: build/trim/tb_trim_model.vvp
	@test -n "$(PARAMS)" || { echo "trim-model needs PARAMS=path" >&2; exit 1; }
	@test -f "$(PARAMS)" || { echo "no parameter file $(PARAMS)" >&2; exit 1; }
	@log=$$(vvp -n build/trim/tb_trim_model.vvp +params=$(abspath $(PARAMS))); status=$$?; \
	  echo "$$log"; \
	  if [ $$status -ne 0 ] || ! echo "$$log" | tail -n 1 | grep -q '^conversions = [0-9]*$$'; then \
	    echo "trim procedure did not complete" >&2; exit 1; fi

# code jump per % of dG, the source of the procedure's JUMP_LSB_PER_PCT
trim-calibration: build/trim/tb_trim_calibration.vvp
	@cd build/trim && vvp -n tb_trim_calibration.vvp | tee calibration.log; \
	  tail -n 1 calibration.log | grep -q '^jump_lsb_per_pct = '

.PHONY: trim-images
trim-images: build/trim/tb_trim_model.vvp build/trim/tb_trimtest.vvp
