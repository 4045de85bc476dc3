PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ilona_gm ilona_tail ilona_array ilona_buffer ilona_prescaler
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= typ_1p20V_27C
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := ilona_gm ilona_tail ilona_array
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: all netlist layout test sweep signoff clean

all: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS)

# xschem exits 1 with no netlist when HOME has no .xschem, and runs started together
# can cut a netlist short, so each one runs alone with its undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# Each script draws one cell from the kit's device generators and writes its GDS; Magic
# leaves EXTBlock out of rppd, so it is added afterwards.
build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@: not written"; tail -20 build/layout/$*.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

test:
	python3 -m pytest -q tests

sweep: netlist
	signoff sim signoff/ilona.toml tuning --corner $(CORNER)

signoff: netlist layout
	signoff run signoff/ilona.toml

clean:
	rm -rf build
