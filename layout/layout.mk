# power-stage core layout: draw, check, extract, plot

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout pex layout-plot

build/layout/ps_core.gds: layout/ps_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ps_core.tcl

layout: build/layout/ps_core.gds build/cells/ps_core.spice
	signoff run signoff/ps_core.toml --only drc,lvs

# extraction, then the block bench on the extracted netlist at the typical corner
pex: layout
	signoff extract signoff/ps_core.toml ps_core
	signoff sim signoff/ps_core.toml ps_core --corner tt

layout-plot: build/layout/ps_core.gds
	$(PYTHON_EXE) layout/plot.py

# Magic's extraction with each transistor's fingers merged, which the whole-PA benches simulate
build/extracted/ps_core_merged.spice: build/layout/ps_core.gds build/cells/ps_core.spice $(VENV)/.done
	signoff extract signoff/ps_core.toml ps_core
	$(PYTHON) -m peakrange.fingers build/extracted/ps_core.spice $@
