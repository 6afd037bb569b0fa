PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
VENV = build/venv
PYTHON = $(VENV)/bin/python
SPEC = spec/stage1.spec
CELLS = opamp bias residue_filter delay_lattice dac_switch dac stage1
SCHEMATICS = $(CELLS:%=build/xschem/%.sch) $(CELLS:%=build/xschem/%.sym)
NETLISTS = $(CELLS:%=build/netlist/%.spice)
SIZE_LIB = $(addprefix lib/warpipe/,warpipe.tcl files.tcl spec.tcl gmid.tcl opamp.tcl bias.tcl filter.tcl stage.tcl)

.PHONY: all tables size schematic netlist layout gds views test test-tcl test-python \
	check-guard-ring signoff clean

all: gds netlist

tables: build/tables/nfet_01v8.csv

build/tables/nfet_01v8.csv build/tables/pfet_01v8.csv: lib/warpipe/gmid.tcl
	bin/warpipe tables

size: build/size/stage1.tcl

build/size/stage1.tcl: $(SPEC) build/tables/nfet_01v8.csv $(SIZE_LIB)
	bin/warpipe size $(SPEC)

schematic: $(SCHEMATICS)

# one run writes the views of every cell
$(SCHEMATICS) &: build/size/stage1.tcl lib/warpipe/xschem.tcl
	bin/warpipe schematic

netlist: $(NETLISTS)

$(NETLISTS) &: $(SCHEMATICS) scripts/netlist.tcl
	tclsh scripts/netlist.tcl

layout: $(CELLS:%=build/layout/%.tcl)

build/layout/%.tcl: build/size/stage1.tcl lib/warpipe/magic.tcl $(wildcard lib/warpipe/*_layout.tcl)
	bin/warpipe layout

gds: $(CELLS:%=build/gds/%.gds)

# Magic exits with 0 on a script it cannot read, so the GDS is checked too.
build/gds/%.gds: build/layout/%.tcl
	$(MAGIC) $< </dev/null
	test -s $@

# the filter reads the op-amp and bias cells from their own GDS, and the
# DAC its unit switch
build/gds/residue_filter.gds: build/gds/opamp.gds build/gds/bias.gds
build/gds/dac.gds: build/gds/dac_switch.gds

# committed copies of the generated views
views: schematic layout
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/layout/*.tcl layout/

test: test-tcl test-python all check-guard-ring signoff

test-tcl:
	tclsh tests/all.tcl

test-python: $(VENV)/bin/pytest
	$(PYTHON) -m pytest -q tests

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy pytest

check-guard-ring: build/gds/opamp.gds
	GUARD_RING_GDS=build/gds/opamp.gds GUARD_RING_CELL=opamp \
		$(MAGIC) scripts/check_guard_ring.tcl </dev/null

signoff: all
	signoff run signoff/stage1.toml

clean:
	rm -rf build
