# HOHGA build: netlists and layouts from source, then sign-off
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS := 1

CELLS := hohga_core hohga_bias hohga_dac5
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1; source $(abspath tcl/hohga_core_values.tcl)'

.PHONY: all netlists layout rules signoff test design retune clean corners datasheet-ngspice

all: signoff

netlists: $(NETLISTS)

layout: $(LAYOUTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder, and it writes w=? with no
# error for a size whose key is missing from the values file
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc tcl/hohga_core_values.tcl
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@
	@if grep -n '=?' $@; then rm -f $@; echo "$@: a size has no value in the values file" >&2; exit 1; fi

# the core's netlist holds hohga_bias's subcircuit, and its layout places hohga_bias's GDS
build/netlist/hohga_core.spice: xschem/hohga_bias.sch xschem/hohga_bias.sym
build/gds/hohga_core.gds: build/gds/hohga_bias.gds

# no values file
build/netlist/hohga_bias.spice build/netlist/hohga_dac5.spice: build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

# the DAC's schematic and symbol are written by a script
.PHONY: schematic-dac5
schematic-dac5:
	python3 xschem/draw_hohga_dac5.py

# zoom_full leaves free text out, so the print area is the sheet's extent in schematic units
.PHONY: svg
svg: xschem/hohga_core.sch xschem/hohga_core.sym xschem/xschemrc tcl/hohga_core_values.tcl
	@mkdir -p build/svg $(HOME)/.xschem
	@rm -f build/svg/hohga_core.svg
	xschem -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set dark_colorscheme 0; source $(abspath tcl/hohga_core_values.tcl)' \
	  --command 'xschem line_width 1.2; xschem print svg $(abspath build/svg/hohga_core.svg) 2720 1860 -1200 -1220 1520 640; exit' \
	  xschem/hohga_core.sch
	@test -s build/svg/hohga_core.svg
	cp build/svg/hohga_core.svg doc/hohga_core.svg

.PHONY: svg-bias
svg-bias: xschem/hohga_bias.sch xschem/hohga_bias.sym xschem/xschemrc
	@mkdir -p build/svg $(HOME)/.xschem
	@rm -f build/svg/hohga_bias.svg
	xschem -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem line_width 1.2; xschem print svg $(abspath build/svg/hohga_bias.svg) 8200 1700 -400 -2000 7800 -300; exit' \
	  xschem/hohga_bias.sch
	@test -s build/svg/hohga_bias.svg
	cp build/svg/hohga_bias.svg doc/hohga_bias.svg

# The kit's PCell library preprocesses its code through a fixed file name in the temporary
# folder, so layout builds that run at once (sign-off's fault copies) each get their own.
build/gds/%.gds: layout/%.py layout/draw.py build/netlist/%.spice
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) klayout -zz -r $< -rd netlist=build/netlist/$*.spice -rd output=$@
	@test -s $@

# The kit's deck misses wide-line spacing where both lines are wide, so our own script checks
# every cell. The main job runs it ahead of sign-off and fails when either fails.
rules: layout
	@status=0; for cell in $(CELLS); do \
	    klayout -b -r rules/wide_space.py -rd gds=build/gds/$$cell.gds -rd cell=$$cell || status=1; \
	done; exit $$status

signoff: netlists layout
	@status=0; $(MAKE) --no-print-directory rules || status=1; \
	signoff run signoff/hohga.toml || status=$$?; exit $$status

test: netlists
	tclsh tests/all.tcl

# design picks the capacitors, the network and IC1 on the schematic; once the layout has
# followed, retune keeps the drawn network and moves IC1 for the wiring capacitance of the
# extraction, which would otherwise move the floorplan again
design: netlists
	tclsh bin/hohga design out=tcl/hohga_core_values.tcl

retune: netlists layout
	signoff extract signoff/hohga.toml hohga_core
	tclsh bin/hohga retune wiring=build/extracted/hohga_core.spice fingers="27 28 29 30 31 32 33 34 35" \
	  out=tcl/hohga_core_values.tcl

clean:
	rm -rf build

# on the rc-extracted core, whose wiring moves the IC1 that 5 nH needs by about a sixth
corners: netlists layout
	signoff extract signoff/hohga.toml hohga_core
	tclsh bin/hohga corners netlist=build/extracted/hohga_core.spice target=5n out=doc/corners.rst run=build/corners

# The datasheet tables with plain ngspice on the rc-extracted core; CACE is not set up
datasheet-ngspice: netlists layout
	signoff extract signoff/hohga.toml hohga_core
	tclsh bin/hohga datasheet netlist=build/extracted/hohga_core.spice out=doc/datasheet.md run=build/datasheet
