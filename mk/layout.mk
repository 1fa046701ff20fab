# Residue stage layout: Magic Tcl script, LVS schematic and a picture of the layout

PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
STAGE_LEAVES := ota_fc cmfb_sc capnet

.PHONY: layout extracted layout-png

layout: build/layout/residue_core.gds build/netlist/residue_core.spice

extracted: build/extracted/residue_core_merged.spice

# The script writes its cells under build/layout; an old GDS is removed first, so a
# script that stops early leaves no file behind.
build/layout/residue_core.gds: layout/residue_core.tcl
	@rm -rf build/layout
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout.log 2>&1 < /dev/null
	@grep -q '^residue_core: ' build/layout.log || { cat build/layout.log >&2; echo "layout script stopped early" >&2; exit 1; }
	@test -s $@ || { echo "layout script wrote no GDS" >&2; exit 1; }

build/netlist/residue_core.spice: spice/residue_core.spice $(STAGE_LEAVES:%=build/netlist/%.spice)
	@mkdir -p $(@D)
	cat $^ > $@

layout-png: doc/residue_core_layout.png

doc/residue_core_layout.png: build/layout/residue_core.gds layout/residue_core_png.py
	klayout -zz -r layout/residue_core_png.py -rd gds=$< -rd png=$@

# Magic's netlist of the stage through the sign-off tool, with its parallel units merged; the converter's
# benches simulate this one
build/extracted/residue_core_merged.spice: build/layout/residue_core.gds build/netlist/residue_core.spice tools/merge_extracted.py
	signoff extract signoff/residue_core.toml residue_core
	$(PYTHON) tools/merge_extracted.py build/extracted/residue_core.spice $@
