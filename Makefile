# nuthatch-taps build and test
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := input_buffer tap_cell line_termination output_buffer bias_tree
NETLISTS := $(patsubst %,build/netlists/%.spice,$(CELLS))
CONFIG := signoff/ddl.toml
JOBS ?= 3
CORNERS := typical slow fast
GENERATED := build/generated
TAP_RUNS := build/signoff/tap_gain/spec/tap_gain
GENERATED_FILES := $(patsubst %,data/tap_gain_%.tsv,$(CORNERS)) data/weights.tsv \
	benches/weights_range_a.spice benches/weights_range_b.spice rtl/weight_defaults.svh

.PHONY: all netlists weights tap-table regenerate sim test unit signoff clean

all: netlists tap-table weights

netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch xschem/xschemrc scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

# simulated tap gain against code at each corner, into build/generated
tap-table: netlists
	signoff sim $(CONFIG) tap_gain --corner typical,slow,fast -j $(JOBS) --samples 0 \
		--out build/signoff/tap_gain
	for corner in $(CORNERS); do \
		tclsh scripts/tap_table.tcl $(TAP_RUNS)/$$corner/run.log $(GENERATED)/data/tap_gain_$$corner.tsv || exit 1; \
	done

# synthesized Range A and B codes from the built tables
weights:
	tclsh scripts/weights.tcl --write --tables $(GENERATED)/data --out $(GENERATED)

# copy the built files over the committed ones, on purpose only
regenerate: tap-table weights
	for file in $(GENERATED_FILES); do cp $(GENERATED)/$$file $$file || exit 1; done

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
