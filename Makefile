PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ilona_gm ilona_tail ilona_array ilona_buffer ilona_prescaler
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= typ_1p20V_27C

.PHONY: all netlist test sweep signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem, and runs started together
# can cut a netlist short, so each one runs alone with its undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

test:
	python3 -m pytest -q tests

sweep: netlist
	signoff sim signoff/ilona.toml tuning --corner $(CORNER)

signoff: netlist
	signoff run signoff/ilona.toml

clean:
	rm -rf build
