# HOHGA build: netlists and layouts from source, then sign-off
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS := 1

CELLS := hohga_core
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists layout signoff test sizing clean

all: signoff

netlists: $(NETLISTS)

layout: $(LAYOUTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@

# The kit's PCell library preprocesses its code through a fixed file name in the temporary
# folder, so layout builds that run at once (sign-off's fault copies) each get their own.
build/gds/%.gds: layout/%.py layout/draw.py build/netlist/%.spice
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) klayout -zz -r $< -rd netlist=build/netlist/$*.spice -rd output=$@
	@test -s $@

signoff: netlists layout
	signoff run signoff/hohga.toml

test: netlists
	tclsh tests/all.tcl

sizing: netlists
	tclsh tcl/size_core.tcl -target 4.6n -cb1 0.2p -cb2 "2p 2.1p 2.2p 2.3p" -pick 2.2p -out tcl/size_core.txt

clean:
	rm -rf build
