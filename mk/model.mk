# Real-number model: Icarus image, code density and sine runs, figures

MODEL_RTL := $(LOGIC_RTL) rtl/shortcycle_model.sv
MODEL_IMAGE := build/model/tb_model.vvp
MODEL_DIR ?= build/model

.PHONY: model-run model-image

model-image: $(MODEL_IMAGE)

$(MODEL_IMAGE): $(MODEL_RTL) tests/model/tb_model.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# e.g. make model-run PARAMS=tests/cases/model_nominal.params TRIM=16
# Old code files are removed first, so that a run that stops early can never be
# read through the last run's codes. The run counts only when its log ends with
# the conversion count.
model-run: $(MODEL_IMAGE)
	@test -n "$(PARAMS)" -a -n "$(TRIM)" || { echo "model-run needs PARAMS=path and TRIM=n" >&2; exit 1; }
	@test -f "$(PARAMS)" || { echo "no parameter file $(PARAMS)" >&2; exit 1; }
	@mkdir -p $(MODEL_DIR)
	@rm -f $(MODEL_DIR)/density.codes $(MODEL_DIR)/sine.codes
	@cd $(MODEL_DIR) && { vvp -n $(abspath $(MODEL_IMAGE)) +params=$(abspath $(PARAMS)) +trim=$(TRIM) > model.log; \
	  status=$$?; cat model.log; \
	  if [ $$status -ne 0 ] || ! tail -n 1 model.log | grep -q '^conversions = [0-9]*$$'; then \
	    echo "model run did not complete" >&2; exit 1; fi; }
	$(PYTHON) tools/model_figures.py --density $(MODEL_DIR)/density.codes --sine $(MODEL_DIR)/sine.codes
