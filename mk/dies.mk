# Thirty mismatched dies at typical, eight of them on the whole converter, and their record in
# doc/dies.rst with its plot. Takes hours: two ngspice processes at a time, each on one thread.

DIES_OUT := build/signoff/dies

.PHONY: dies dies-record

# signoff ends a run whose stretch rows judge nothing binding in SIGNOFF FAIL, and a die that misses a
# row must still reach the record, so the target fails only when the record cannot be written
dies: build
	-signoff run margins/dies.toml --only spec -j 2 --out $(DIES_OUT)
	@test -s $(DIES_OUT)/spec/table.md && cat $(DIES_OUT)/spec/table.md
	$(MAKE) dies-record

dies-record:
	$(PYTHON) tools/die_record.py $(DIES_OUT)/spec --record doc/dies.rst --plot doc/dies_gain_error.png
