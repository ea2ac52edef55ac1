COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/trim_search_cosim.sv rtl/trim_search.sv
CONFIG := signoff/butcolumn.toml
CORNER ?= typical
PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS_DIR := build/gds
DRAWN := pixel sink sampler bias comparator level_shift
DRAWN_GDS := $(DRAWN:%=$(GDS_DIR)/%.gds)
# the column macro places the drawn blocks, and the pair places two macros
MACROS := column column_pair
MACRO_GDS := $(MACROS:%=$(GDS_DIR)/%.gds)

# The kit's PCell library writes fixed-name files into the temp directory and deletes them after
# loading, so every KLayout run gets a temp directory of its own under build/.
KLAYOUT_TMP = mkdir -p build/tmp/$(1) && TMPDIR=$(CURDIR)/build/tmp/$(1)

.PHONY: all cosim stimulus check test column trim trim-ends logic crossings layout layout-png kit-rules flow model-records plots clean

all: cosim stimulus

cosim: $(COSIM_DIR)/trim_search.so

# vlnggen names its output after the first source ending in .v, so from .sv sources it writes
# a bare ".so" in the current directory. It runs in its own folder, and the result is renamed.
# Compiler flags from the environment are cleared to keep -march=native out of the build.
$(COSIM_DIR)/trim_search.so: $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)/work
	mkdir -p $(COSIM_DIR)/work
	cd $(COSIM_DIR)/work && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
		ngspice vlnggen $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	mv $(COSIM_DIR)/work/.so $@

stimulus: benches/column_stimulus.inc

benches/column_stimulus.inc: benches/gen_column_stimulus.py benches/column_timing.py
	$(PYTHON) benches/gen_column_stimulus.py $@

# own tests of the measurement scripts, and the kit rules measured on the drawn cells
check: all layout
	$(PYTHON) -m pytest -q tests
	$(call KLAYOUT_TMP,kit_rules) $(PYTHON) layout/kit_rules.py $(DRAWN_GDS) $(MACRO_GDS)

# every configuration in signoff/, whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: check
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

column: all layout
	signoff sim $(CONFIG) column --corner $(CORNER) --samples 0

trim: all layout
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0
	grep -E '^(period|trimmed_code =|trim_error =|bias_ua =)' build/signoff/butcolumn.sim.trim/spec/trim/$(CORNER)/run.log

# Tester resistors that put the code nearest the target at 0, one step below 0, 31 and one step
# above 31 at typical: the first and third end clean, the others raise trim_error.
TRIM_END_RESISTORS := 348k 362k 171k 168k

trim-ends: all layout
	for resistor in $(TRIM_END_RESISTORS); do \
		signoff sim $(CONFIG) trim --corner typical --samples 0 --at tester_r=$$resistor \
			--out build/signoff/trim_$$resistor > /dev/null || exit 1; \
		echo "tester $$resistor:"; \
		grep -E '^(period|trimmed_code =|trim_error =)' build/signoff/trim_$$resistor/spec/trim/*/run.log || exit 1; \
	done

# the trim search's bench and reset test in Icarus, into build/logic
logic:
	$(PYTHON) benches/logic_bench.py

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSING_CORNERS := slow_cold fast_hot_low typical_bcs slow_cold_bcs fast_hot_wcs
CROSSING_BENCHES := read startup bias_loop dac offset level_shift trim

crossings: all
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
			--out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1 || exit 1; \
		head -n 1 build/crossings/$$bench.$$corner.log; \
	done; done

# The model's records outside CI: the transfer at each corner, then readout and sink current at
# -20 and 70 C with the code that typical (27 C) found held.
RECORDS := build/records
RECORD_CORNERS := typical slow_cold slow_hot fast_hot
HELD_CORNERS := typical_cold typical_hot

model-records: layout
	mkdir -p $(RECORDS)
	for corner in $(RECORD_CORNERS); do \
		signoff sim model/records.toml model_records --corner $$corner --samples 0 \
			--out $(RECORDS)/$$corner > $(RECORDS)/$$corner.log 2>&1 || exit 1; \
	done
	code=$$(sed -n "s/^code = //p" $(RECORDS)/typical/spec/model_records/typical/command.log); \
	test -n "$$code" || exit 1; \
	for corner in $(HELD_CORNERS); do \
		signoff sim model/records.toml model_records --corner $$corner --samples 0 --at code=$$code \
			--out $(RECORDS)/$$corner > $(RECORDS)/$$corner.log 2>&1 || exit 1; \
	done
	$(PYTHON) model/records.py $(RECORDS)

kit-rules: layout
	$(call KLAYOUT_TMP,kit_rules) $(PYTHON) layout/kit_rules.py $(DRAWN_GDS) $(MACRO_GDS)

# one script a cell, sharing layout/drawing.py
layout: $(DRAWN_GDS) $(MACRO_GDS)

$(GDS_DIR)/%.gds: layout/%.py layout/drawing.py
	$(call KLAYOUT_TMP,$*) KLAYOUT_PATH=$(KLAYOUT_PATH) GDS_DIR=$(GDS_DIR) klayout -zz -r $<

$(GDS_DIR)/column.gds: $(filter-out $(GDS_DIR)/pixel.gds,$(DRAWN_GDS))
$(GDS_DIR)/column_pair.gds: $(GDS_DIR)/column.gds

layout-png: $(DRAWN:%=doc/%.png) doc/column.png

doc/%.png: $(GDS_DIR)/%.gds doc/plot_layout.py
	$(call KLAYOUT_TMP,plot_$*) GDS_DIR=$(GDS_DIR) $(PYTHON_EXE) doc/plot_layout.py $*

# the trim search through the kit's OpenROAD flow, timed at its slow and fast libraries
flow:
	$(PYTHON) flow/run_flow.py

# datasheet plots and tables from the last signoff run of every configuration (make test), and the
# drawn cells; RUN names that run in the tables
RUN ?= the last signoff run in build/signoff

plots: layout-png
	$(PYTHON) doc/plots.py build/signoff/butcolumn/spec doc
	$(PYTHON) doc/results.py "$(RUN)" doc

clean:
	rm -rf build
