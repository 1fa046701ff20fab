# shortcycle-adc build and checks

SHELL := /bin/bash
export PDK := ihp-sg13g2
XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(XSCHEM_CELLS:%=build/netlist/%.spice)

.PHONY: all netlist
all: netlist

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; we restore them so that decks can include the file
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

include mk/logic.mk
include mk/model.mk
include mk/trim.mk
include mk/layout.mk
include mk/rules.mk
include mk/margins.mk
include mk/dies.mk
include mk/flow.mk

PYTHON ?= python3
CONFIG := signoff/shortcycle.toml

.PHONY: setup build typ test unit signoff clean

# packages from Debian and PyPI; the EDA tools and the kit come with the machine image
setup:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch rsync python3 python3-pip >/dev/null
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib
	@for tool in ngspice xschem iverilog vvp yosys magic klayout sta signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@$${PYTHON_EXE:-false} -c 'import klayout.db' 2>/dev/null || { echo "PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "missing kit ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
build: netlist cosim layout extracted model-image trim-images

rules: build/layout/residue_core.gds

# one bench at one corner, e.g. make sim BENCH=settle CORNER=ss_cold
BENCH ?= typ
CORNER ?= tt
.PHONY: sim
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the eight DC inputs on transistors at tt, trim code 16, each code against ideal
# signoff sim prints a bench's figures on one shortened line, so each target reads the bench's own log
typ: build
	set -o pipefail; signoff sim $(CONFIG) typ --corner tt --out build/typ-sim | grep "^row "
	@grep -E "^(trim_code|code|ideal|error_lsb|supply_current_ua)" build/typ-sim/spec/typ/tt/command.log

# the trim procedure on the model of the drawn stage at one corner, and dG on the stage at its code
.PHONY: trim model
trim: build
	set -o pipefail; signoff sim $(CONFIG) trim --corner $(CORNER) --out build/trim-sim | grep "^row "
	@grep -E "^(trim_code|procedure_|dg_transient|gain_error_pct|table_error_pct|largest_step_pct|ref_gain)" \
	  build/trim-sim/spec/trim/$(CORNER)/command.log

# the model at one corner: DNL and INL after trim, the spectrum with and without trim, and the datasheet's plots
MODEL_SIM := build/model-sim/spec/model/$(CORNER)
model: build
	set -o pipefail; signoff sim $(CONFIG) model --corner $(CORNER) --out build/model-sim | grep "^row "
	@grep -E "^(trim_code|dnl|inl|missing|sndr|sfdr|enob|noise|threshold|settle|gain_amp)" $(MODEL_SIM)/command.log
	$(PYTHON) tools/model_figures.py --density $(MODEL_SIM)/trimmed/density.codes --sine $(MODEL_SIM)/trimmed/sine.codes \
	  --untrimmed $(MODEL_SIM)/untrimmed/sine.codes --plots doc

unit:
	$(PYTHON) -m pytest -q tests/tools

# every configuration in signoff/; a failed one does not stop the others
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: build
	@echo "Open items (signoff/pending):"; sed -e '/^#/d' -e '/^$$/d' signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: build unit rules signoff

clean:
	rm -rf build
