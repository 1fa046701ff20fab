# Thirty mismatched dies at typical, eight of them on the whole converter, and their record in
# doc/dies.rst with its plot. Takes hours: DIES_JOBS ngspice processes at a time, each on one thread.

DIES_OUT := build/signoff/dies
DIES_JOBS ?= 2

.PHONY: dies dies-record

# A die that misses a row must still reach the record, so signoff's verdict is not the target's. The
# target fails when the table is missing, or when a die's run gave no figures (the record lists it).
dies: build
	@mkdir -p build/signoff
	git rev-parse --short HEAD > $(DIES_OUT).commit
	-signoff run margins/dies.toml --only spec -j $(DIES_JOBS) --out $(DIES_OUT)
	@test -s $(DIES_OUT)/spec/table.md && cat $(DIES_OUT)/spec/table.md
	$(MAKE) dies-record

dies-record:
	$(PYTHON) tools/die_record.py $(DIES_OUT)/spec --record doc/dies.rst --plot doc/dies_gain_error.png \
	  --run "make dies on commit $$(cat $(DIES_OUT).commit)"
