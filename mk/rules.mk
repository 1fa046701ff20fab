# Our own LU.b check on the drawn residue stage: the kit's deck passes an N+ area that touches a tie's reach anywhere

RULES_GDS := build/layout/residue_core.gds

.PHONY: rules

rules:
	@test -n "$(PYTHON_EXE)" || { echo "rules: PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) tools/layout_rules.py $(RULES_GDS) --top residue_core
