# nuthatch-taps build and test
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= python3

CELLS := input_buffer tap_cell line_caps line_termination output_buffer bias_tree bias16 \
	hb_input_buffer hb_tap_cell hb_line_caps hb_output_buffer
NETLISTS := $(patsubst %,build/netlists/%.spice,$(CELLS))
CONFIG := signoff/ddl.toml
HB_CONFIG := signoff/ddl_hb.toml
JOBS ?= 3
CORNERS := typical slow fast
GENERATED := build/generated
TAP_RUNS := build/signoff/tap_gain/spec/tap_gain
LINE_MODEL_RUNS := build/signoff/tap_gain/spec/line_model
TAP16_RUNS := build/signoff/tap_gain16/spec/tap_gain16
LINE_MODEL16_RUNS := build/signoff/tap_gain16/spec/line_model16
TAP_HB_RUNS := build/signoff/tap_gain_hb/spec/tap_gain_hb
LINE_MODEL_HB_RUNS := build/signoff/tap_gain_hb/spec/line_model_hb
GENERATED_FILES := $(patsubst %,data/tap_gain_%.tsv,$(CORNERS)) $(patsubst %,data/line_model_%.tsv,$(CORNERS)) data/weights.tsv \
	benches/weights_range_a.spice benches/weights_range_b.spice rtl/weight_defaults.svh \
	$(patsubst %,data/tap_gain16_%.tsv,$(CORNERS)) $(patsubst %,data/line_model16_%.tsv,$(CORNERS)) data/weights16.tsv \
	benches/weights_range_a16.spice benches/weights_range_b16.spice rtl/weight_defaults16.svh \
	$(patsubst %,data/hb_tap_gain_%.tsv,$(CORNERS)) $(patsubst %,data/hb_line_model_%.tsv,$(CORNERS)) data/weights_hb.tsv \
	benches/weights_range_h.spice benches/weights_range_h2.spice rtl/weight_defaults_hb.svh

.PHONY: all netlists weights tap-table tap-table16 tap-table-hb weights-provisional-hb regenerate sim crossed test unit signoff layout layout-png clean \
	plots plots-test plot-tools datasheet-table
.PHONY: model-typical model-compression compression-band-transistors chirp ddl16-records plots16 hb-records

all: netlists tap-table weights

netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch xschem/xschemrc scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

# drawn blocks, each by its own Magic script under layout/; Magic writes rppd without EXTBlock,
# so it is added here, and the LEF abstract is written from the finished GDS
DRAWN := tap_cell line_caps line_termination bias_tree input_buffer output_buffer
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(patsubst %,build/gds/%.gds,$(DRAWN)) $(patsubst %,build/lef/%.lef,$(DRAWN))

build/gds/%.gds: layout/%.tcl layout/common.tcl layout/add_extblock.py
	rm -f $@
	$(MAGIC) layout/$*.tcl </dev/null
	$(PYTHON_EXE) layout/add_extblock.py $@

build/lef/%.lef: build/gds/%.gds build/netlists/%.spice layout/lef.tcl layout/port_labels.py
	CELL=$* $(MAGIC) layout/lef.tcl </dev/null

# pictures of the built layouts, committed as doc/CELL_layout.png
layout-png: layout
	for cell in $(DRAWN); do \
		$(PYTHON_EXE) layout/layout_png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# simulated gain of the extracted tap cell against code, and the line model of the extracted cells,
# at each corner, into build/generated; the 16-tap line's tables are built first
tap-table: netlists layout
	signoff sim $(CONFIG) tap_gain line_model --corner typical,slow,fast -j $(JOBS) --samples 0 \
		--out build/signoff/tap_gain
	for corner in $(CORNERS); do \
		tclsh scripts/tap_table.tcl $(TAP_RUNS)/$$corner/run.log $(GENERATED)/data/tap_gain_$$corner.tsv || exit 1; \
		tclsh scripts/line_model_table.tcl $(LINE_MODEL_RUNS)/$$corner $(GENERATED)/data/line_model_$$corner.tsv || exit 1; \
	done

# the same tables of the 16-tap line, with its taps at 62.5 uA and its buffers at 70 and 120 uA
tap-table16: netlists layout
	signoff sim $(CONFIG) tap_gain16 line_model16 --corner typical,slow,fast -j $(JOBS) --samples 0 \
		--out build/signoff/tap_gain16
	for corner in $(CORNERS); do \
		tclsh scripts/tap_table.tcl $(TAP16_RUNS)/$$corner/run.log $(GENERATED)/data/tap_gain16_$$corner.tsv || exit 1; \
		tclsh scripts/line_model_table.tcl $(LINE_MODEL16_RUNS)/$$corner $(GENERATED)/data/line_model16_$$corner.tsv \
			|| exit 1; \
	done

# the hb tap cell's gain at 15 GHz and the hb line model, at each corner
tap-table-hb: netlists layout
	signoff sim $(HB_CONFIG) tap_gain_hb line_model_hb --corner typical,slow,fast -j $(JOBS) --samples 0 \
		--out build/signoff/tap_gain_hb
	for corner in $(CORNERS); do \
		tclsh scripts/tap_table.tcl $(TAP_HB_RUNS)/$$corner/run.log $(GENERATED)/data/hb_tap_gain_$$corner.tsv || exit 1; \
		tclsh scripts/line_model_table.tcl --reference 15e9 $(LINE_MODEL_HB_RUNS)/$$corner \
			$(GENERATED)/data/hb_line_model_$$corner.tsv || exit 1; \
	done

# synthesized codes of Range A and B, of Range A16 and B16 and of Range H and H2 from the built tables
# The 16-tap and hb sets come from their committed tables unless TABLES16 or TABLES_HB name others, because
# CI has no CPU time to rebuild those tables; make regenerate rebuilds them first. The three lines are
# synthesized side by side.
TABLES16 ?= data
TABLES_HB ?= data

weights:
	tclsh scripts/weights.tcl --write --line ddl16 --tables $(TABLES16) --out $(GENERATED) & line16=$$!; \
	tclsh scripts/weights.tcl --write --line ddl_hb --tables $(TABLES_HB) --out $(GENERATED) & line_hb=$$!; \
	status=0; \
	tclsh scripts/weights.tcl --write --line ddl --tables $(GENERATED)/data --out $(GENERATED) || status=1; \
	wait $$line16 || status=1; \
	wait $$line_hb || status=1; \
	exit $$status

# hb sets from provisional tables under build/provisional, never committed
weights-provisional-hb:
	tclsh scripts/weights.tcl --provisional --line ddl_hb
	tclsh scripts/weights.tcl --write --line ddl_hb --tables build/provisional/data --out build/provisional

# copy the built files over the committed ones, on purpose only
regenerate: tap-table tap-table16 tap-table-hb
	$(MAKE) weights TABLES16=$(GENERATED)/data TABLES_HB=$(GENERATED)/data
	for file in $(GENERATED_FILES); do cp $(GENERATED)/$$file $$file || exit 1; done

# whole line at typical, both ranges
sim: netlists layout
	signoff sim $(CONFIG) line_a --corner typical
	signoff sim $(CONFIG) line_b --corner typical

# block and line benches at crossed corners, outside CI (BENCHES picks some)
crossed: netlists layout
	tclsh scripts/crossed.tcl -j $(JOBS) $(BENCHES)

# model bench at typical; the records below run its model cells (it compiles the model itself)
RECORDS := build/records
MODEL_RUN := $(RECORDS)/model/spec/model/typical
RECORD_INIT := SPICE_USERINIT_DIR=$(abspath $(RECORDS)/model/spice)

model-typical: netlists layout
	signoff sim $(CONFIG) model --corner typical -j 1 --samples 0 --out $(RECORDS)/model

# input 1 dB compression of the model line across the band, into build/records/compression_band.dat
model-compression: model-typical
	$(RECORD_INIT) tclsh scripts/model_records.tcl compression $(MODEL_RUN) $(RECORDS)

# the same compression on the transistor line at 1.5, 3.0 and 4.5 GHz, about 15 minutes
compression-band-transistors: model-typical
	$(RECORD_INIT) tclsh scripts/model_records.tcl compression-transistors $(MODEL_RUN) $(RECORDS)

# 20 ns chirp through both ranges of the model line, into build/records/chirp_a.dat and chirp_b.dat
chirp: model-typical
	$(RECORD_INIT) tclsh scripts/model_records.tcl chirp $(MODEL_RUN) $(RECORDS)

# 16-tap line benches that CI has no CPU time for: both ranges at every corner, 20 mismatch samples of
# Range A16 at typical, and the codes, burst and stability benches at every corner, into build/records/ddl16;
# the datasheet quotes their figures with the commit that made them, failures too
ddl16-records: netlists layout
	signoff sim $(CONFIG) line_a16 line_b16 --corner typical,slow,fast -j $(JOBS) --samples 0 --out $(RECORDS)/ddl16/corners
	signoff sim $(CONFIG) line_a16 --corner typical -j $(JOBS) --samples 20 --out $(RECORDS)/ddl16/mismatch
	signoff sim $(CONFIG) codes16 --corner typical -j $(JOBS) --samples 0 --out $(RECORDS)/ddl16/power
	signoff sim $(CONFIG) codes16 --corner typical,slow,fast --at vdd=2.1 --at temp=-40,105 -j $(JOBS) --samples 0 \
		--out $(RECORDS)/ddl16/vce
	signoff sim $(CONFIG) codes16 --corner slow --at temp=-40,105 -j $(JOBS) --samples 0 --out $(RECORDS)/ddl16/vcb
	signoff sim $(CONFIG) burst16 stability16 --corner typical,slow,fast -j $(JOBS) --samples 0 \
		--out $(RECORDS)/ddl16/transient

# hb line runs that CI has no CPU time for: 20 mismatch samples of Range H at typical and of both ranges at
# slow and fast, the codes bench at 2.1 V and both temperature ends and at slow, and the burst and ring-down
# benches at slow and fast, into build/records/hb; the README quotes their figures with the commit that
# made them, failures too
hb-records: netlists layout
	status=0; \
	signoff sim $(HB_CONFIG) line_h --corner typical -j $(JOBS) --samples 20 --out $(RECORDS)/hb/mismatch || status=1; \
	signoff sim $(HB_CONFIG) line_h line_h2 --corner slow,fast -j $(JOBS) --samples 20 --out $(RECORDS)/hb/mismatch_ends \
		|| status=1; \
	signoff sim $(HB_CONFIG) codes_hb --corner typical,slow,fast --at vdd=2.1 --at temp=-40,105 -j $(JOBS) --samples 0 \
		--out $(RECORDS)/hb/vce || status=1; \
	signoff sim $(HB_CONFIG) codes_hb power_hb --corner slow --at temp=-40,105 -j $(JOBS) --samples 0 \
		--out $(RECORDS)/hb/vcb || status=1; \
	signoff sim $(HB_CONFIG) burst_hb ring_down_h ring_down_h2 ring_down_full --corner slow,fast -j $(JOBS) --samples 0 \
		--out $(RECORDS)/hb/transient || status=1; \
	exit $$status

# datasheet curves of the 16-tap line from the records above
plots16: plot-tools
	tclsh scripts/plots.tcl --runs $(RECORDS)/ddl16/corners --data build/plots16 --out doc/plots --ranges "a16 b16" \
		group_delay sparameters

unit: plot-tools
	tclsh tests/run.tcl
	tclsh tests/plots.tcl
	tclsh tests/weight_bank_pins.tcl

# each drawn block alone and the line above 10 GHz, beside the line on the drawn blocks' extracted netlists;
# every configuration runs, and the target fails if any did. The drawn blocks and the hb line run niced, one
# after the other on HB_JOBS cores, so that they take the cores that the line's long transients leave idle,
# and their log is printed when the line ends.
HB_JOBS ?= 3

signoff: netlists layout
	mkdir -p build/signoff
	status=0; \
	( side=0; \
	  for config in $(patsubst %,signoff/%.toml,$(DRAWN)); do \
		nice -n 10 signoff run $$config || side=1; \
	  done; \
	  nice -n 10 signoff run $(HB_CONFIG) -j $(HB_JOBS) || side=1; \
	  exit $$side ) > build/signoff/side.log 2>&1 & side=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$side || status=1; \
	cat build/signoff/side.log; \
	exit $$status

# weight bank testbench and reset test in Icarus, and the bank through the OpenROAD flow
.PHONY: logic flow flow16

logic:
	tclsh scripts/logic_bench.tcl bench
	tclsh scripts/logic_bench.tcl reset
	tclsh scripts/logic_bench.tcl bench16
	tclsh scripts/logic_bench.tcl reset16
	tclsh scripts/logic_bench.tcl bench_hb
	tclsh scripts/logic_bench.tcl reset_hb

flow:
	tclsh scripts/flow.tcl

# the 16-tap bank through the OpenROAD flow on 2 cores, outside CI; commit the record it writes
flow16:
	tclsh scripts/flow.tcl --design weight_bank16 --record data/flow_weight_bank16.tsv

test: unit signoff

# datasheet curves from the written sweeps of a sign-off output folder
RUNS ?= build/signoff/ddl
FIGURES ?=
RUN_LABEL ?= signoff run signoff/ddl.toml

plots: plot-tools
	tclsh scripts/plots.tcl --runs $(RUNS) --data build/plots --out doc/plots $(FIGURES)

plots-test: plot-tools
	tclsh tests/plots.tcl

# Debian's gnuplot-nox, installed when gnuplot is missing
plot-tools:
	command -v gnuplot >/dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends gnuplot-nox \
		|| { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends gnuplot-nox; }

# electrical characteristics of the datasheet from the same folder
datasheet-table:
	tclsh scripts/datasheet_table.tcl --runs $(RUNS) --config $(CONFIG) --label "$(RUN_LABEL)" \
		--out doc/characteristics.rst

clean:
	rm -rf build
