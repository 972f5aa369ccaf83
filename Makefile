# nuthatch-taps build and test
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := input_buffer tap_cell line_termination output_buffer bias_tree
NETLISTS := $(patsubst %,build/netlists/%.spice,$(CELLS))
CONFIG := signoff/ddl.toml
TAP_RUN := build/signoff/ddl.sim.tap_gain/spec/tap_gain/typical/run.log

.PHONY: all netlists weights tap-table sim test unit signoff layout clean

all: netlists weights

netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch xschem/xschemrc scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

# drawn tap cell; Magic writes rppd without EXTBlock, so it is added here
layout: build/gds/tap_cell.gds

build/gds/tap_cell.gds: scripts/tap_cell_layout.tcl scripts/add_extblock.py
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		scripts/tap_cell_layout.tcl </dev/null
	$(PYTHON_EXE) scripts/add_extblock.py $@

# simulated tap gain against code, typical corner
tap-table: netlists
	signoff sim $(CONFIG) tap_gain --corner typical
	tclsh scripts/tap_table.tcl $(TAP_RUN) data/tap_gain.tsv

# synthesized Range A and B codes
weights:
	tclsh scripts/weights.tcl --write

# whole line at typical, both ranges
sim: netlists
	signoff sim $(CONFIG) line_a --corner typical
	signoff sim $(CONFIG) line_b --corner typical

unit:
	tclsh tests/run.tcl

signoff: netlists
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
