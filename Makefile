PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ilona_gm ilona_tail ilona_array ilona_buffer ilona_prescaler
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= typ_1p20V_27C
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := ilona_gm ilona_tail ilona_array
LAYOUTS := $(DRAWN:%=build/layout/%.gds) build/layout/ilona_coil.gds
EXTRACTED := $(DRAWN:%=build/extracted/%.merged.spice) build/extracted/ilona_coil.spice

.PHONY: all setup netlist layout extract model coil-model cosim plots datasheet-plots codes test sweep signoff crossings clean

all: netlist layout extract model cosim

netlist: $(NETLISTS)

layout: $(LAYOUTS)

extract: $(EXTRACTED)

# xschem exits 1 with no netlist when HOME has no .xschem, and runs started together
# can cut a netlist short, so each one runs alone with its undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# Each script draws one cell from the kit's device generators and writes its GDS; Magic
# leaves EXTBlock out of rppd, so it is added afterwards. Magic exits 0 when a script stops on a
# Tcl error, so the old GDS is removed first and a missing one fails the build.
build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@: not written"; tail -20 build/layout/$*.log; exit 1; }
	python3 layout/extblock.py $@

# The coil is drawn by a KLayout script of its own
build/layout/ilona_coil.gds: layout/ilona_coil.py
	@mkdir -p $(@D)
	@rm -f $@
	python3 layout/ilona_coil.py $@

# The coil's own extraction for its sign-off (the kit's device and its capacitance as a pi)
build/extracted/ilona_coil.spice: build/layout/ilona_coil.gds spice/ilona_coil.spice ilona/coil.py ilona/peec.py
	python3 -m ilona.coil $< --extracted $@

# The coil's ladder model, committed beside its generator; a test holds it to the drawn coil
coil-model: build/layout/ilona_coil.gds
	python3 -m ilona.coil $< --model spice/ilona_coil_model.spice

# Magic's extraction, one instance a finger, after signoff's LVS match; the whole-circuit benches
# simulate it with each device's fingers merged into one instance, which is several times faster
build/extracted/%.merged.spice: build/layout/%.gds build/xschem/%.spice layout/merge_fingers.py
	signoff extract signoff/extract/ilona_drawn.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# The tank model, compiled for ngspice
model: build/model/ilona_tank.osdi

build/model/ilona_tank.osdi: model/ilona_tank.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The counter for the count bench, compiled for ngspice's d_cosim
cosim: build/cosim/ilona_counter_cosim.vvp

build/cosim/ilona_counter_cosim.vvp: rtl/ilona_counter.sv benches/count_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s ilona_counter_cosim -o $@ $^

# Pictures of the drawn cells, committed for the datasheet
plots: $(LAYOUTS)
	@for cell in $(DRAWN) ilona_coil; do klayout -zz -r layout/plot.py -rd gds=build/layout/$$cell.gds -rd png=doc/plots/$$cell.png || exit 1; done

# Datasheet curves from one run of signoff/ilona.toml (RUN is its build/signoff/ilona folder)
RUN ?= build/signoff/ilona
datasheet-plots:
	python3 doc/plots/plot_datasheet.py $(RUN)

setup:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy klayout matplotlib

test:
	python3 -m pytest -q tests

sweep: netlist layout extract model
	signoff sim signoff/ilona.toml tuning --corner $(CORNER)

signoff: netlist layout extract model cosim
	signoff run signoff/ilona.toml
	signoff run signoff/ilona_coil.toml

# Every whole-circuit bench and each block's own bench at the crossings of the ranges, outside CI
# (doc/crossings.rst). The benches go longest first, so that the last jobs to start are short
# ones, and the corners are the [[corner]] entries of the crossings configuration.
CROSSING_CONFIG := signoff/crossings/ilona_crossings.toml
CROSSING_CORNERS = $(shell python3 -c 'import sys, tomllib; print(*(corner["name"] for corner in tomllib.load(open(sys.argv[1], "rb"))["corner"]))' $(CROSSING_CONFIG))
CROSSING_BENCHES := trim model margin startup tuning pushing main division bufloop prescaler array gm_cell tail_cell
JOBS ?= 8

crossings: netlist layout extract model
	@test -n "$(strip $(CROSSING_CORNERS))" || { echo "crossings: no corners read from $(CROSSING_CONFIG)"; exit 1; }
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim $(CROSSING_CONFIG) $$0 --corner $$1 --samples 0 \
	    --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; \
	    status=$$?; echo "exit $$status" >> build/crossings/$$0.$$1.log; echo "$$0 $$1: exit $$status"'
	python3 benches/crossings_table.py build/crossings > build/crossings/table.rst

# Every offset code over the sensor range on the tank model, each corner, outside CI
RECORD_CONFIG := signoff/records/ilona_records.toml
CORNERS := typ_1p20V_27C slow_1p08V_m40C fast_1p32V_85C

codes: netlist layout extract model
	@rm -rf build/records/codes && mkdir -p build/records/codes
	@for corner in $(CORNERS); do echo $$corner; done | \
	  xargs -P $(JOBS) -n 1 sh -c 'signoff sim $(RECORD_CONFIG) codes --corner $$0 --samples 0 \
	    --out build/records/codes/$$0 > build/records/codes/$$0.log 2>&1; \
	    status=$$?; echo "exit $$status" >> build/records/codes/$$0.log; echo "$$0: exit $$status"'
	python3 benches/codes_table.py build/records/codes > build/records/codes/table.rst

clean:
	rm -rf build
