# Runs outside CI: block benches at the crossings of the specification's ranges, and the whole
# converter with overlapping pin phases. Each prints signoff's table of its rows.

CROSSINGS_OUT := build/signoff/crossings
OVERLAP_OUT := build/signoff/overlap

.PHONY: crossings overlap offset-blocks

# two ngspice processes at a time, each on one thread
crossings: build
	signoff run margins/crossings.toml --only spec -j 2 --out $(CROSSINGS_OUT); status=$$?; \
	  cat $(CROSSINGS_OUT)/spec/table.md; exit $$status

overlap: build
	signoff run margins/overlap.toml --only spec -j 2 --out $(OVERLAP_OUT); status=$$?; \
	  cat $(OVERLAP_OUT)/spec/table.md; exit $$status

# datasheet plot of the amplify-phase settling at one corner, e.g. make settle-plot CORNER=ss_cold
PLOTS_OUT := build/signoff/plots

.PHONY: settle-plot
settle-plot: netlist extracted
	DATASHEET_PLOTS=1 signoff sim margins/plots.toml settleplot --corner $(CORNER) --out $(PLOTS_OUT)

# the offset of two fixed-seed dies at tt split by block, each block with its own draws and the others quiet
OFFSET_OUT := build/signoff/offset

offset-blocks: build
	-signoff run margins/offset.toml --only spec -j 2 --out $(OFFSET_OUT)
	@test -s $(OFFSET_OUT)/spec/table.md && grep -q "tt sample" $(OFFSET_OUT)/spec/table.md
	@cat $(OFFSET_OUT)/spec/table.md

# the dense input set at ss_cold and ss_hot at the procedure's code, two ngspice processes at a time, then
# eight of its inputs at tt at the deck's tolerance and at the sign-off's, and the table in doc/dense.rst
DENSE_OUT := build/signoff/dense

.PHONY: dense
dense: build
	@mkdir -p $(DENSE_OUT)
	signoff sim margins/dense.toml dense --corner ss_cold --out $(DENSE_OUT)/ss_cold > $(DENSE_OUT)/ss_cold.log 2>&1 & cold=$$!; \
	  signoff sim margins/dense.toml dense --corner ss_hot --out $(DENSE_OUT)/ss_hot > $(DENSE_OUT)/ss_hot.log 2>&1 & hot=$$!; \
	  wait $$cold; wait $$hot; true
	-signoff sim margins/dense.toml tolerance --corner tt --out $(DENSE_OUT)/tt > $(DENSE_OUT)/tt.log 2>&1
	@grep -h "^row " $(DENSE_OUT)/ss_cold.log $(DENSE_OUT)/ss_hot.log $(DENSE_OUT)/tt.log
	$(PYTHON) tools/dense.py --report $(DENSE_OUT) > $(DENSE_OUT)/dense.rst
	cp $(DENSE_OUT)/dense.rst doc/dense.rst
