# TURC build and test targets

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

YOSYS ?= yosys
TCLSH ?= tclsh
IVERILOG ?= iverilog
VVP ?= vvp
MAGIC ?= magic

LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/turc_logic.sv
LOGIC_TESTS := $(sort $(wildcard tests/logic/test_*.sv))
LOGIC_TEST_MODEL := tests/logic/turc_comparator_model.sv
LOGIC_TEST_BENCH := tests/logic/turc_logic_bench.svh
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# The logic instantiates the kit's clock gate, so every simulation of the RTL
# compiles the kit's functional cell models with it.
KIT_CELLS := $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
KIT_CELL_FLAGS := -DFUNCTIONAL -DUNIT_DELAY=

.PHONY: all setup logic benches layout layout-png reset test-logic test-logic-gates test-bench test-scripts test-generated test run crossings clean

all: logic benches layout

# Tools of the machine image, checked rather than installed
setup:
	@for tool in ngspice $(IVERILOG) $(VVP) $(YOSYS) $(TCLSH) $(MAGIC) signoff; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is not on the PATH"; exit 1; }; done
	@echo 'package require json' | $(TCLSH) >/dev/null 2>&1 || \
		{ echo "setup: tcllib is missing (apt-get install tcllib)"; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "setup: FLOW_HOME does not hold the OpenROAD flow"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || \
		{ echo "setup: PDK_ROOT is $(PDK_ROOT), which holds no sky130A; set PDK_ROOT to the folder that contains sky130A"; exit 1; }
	@for file in libs.tech/magic/sky130A.magicrc libs.tech/combined/sky130.lib.spice \
		libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v; do \
		test -f "$(PDK_ROOT)/sky130A/$$file" || { echo "setup: $(PDK_ROOT)/sky130A has no $$file"; exit 1; }; done

# Logic views
logic: $(LOGIC_BUILD)/turc_logic.spice $(LOGIC_BUILD)/turc_logic.vvp

$(LOGIC_BUILD)/turc_logic.json $(LOGIC_BUILD)/turc_logic.v &: $(LOGIC_RTL) scripts/synth_logic.tcl
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -c scripts/synth_logic.tcl

$(LOGIC_BUILD)/turc_logic.spice: $(LOGIC_BUILD)/turc_logic.json scripts/netlist_logic.tcl
	$(TCLSH) scripts/netlist_logic.tcl

$(LOGIC_BUILD)/turc_logic.vvp: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 $(KIT_CELL_FLAGS) -o $@ -s turc_logic $(KIT_CELLS) $(LOGIC_RTL)

# Logic tests
# Each testbench prints its own cases and a closing count. A failing case does
# not stop the run, so the summary line is the result to read.
test-logic: $(LOGIC_TESTS:tests/logic/%.sv=$(LOGIC_BUILD)/tests/%.log)
	@cat $^ | grep -E "^(PASS|FAIL)" || true
	@cat $^ | awk '/ passed, .* failed$$/ { passed += $$1; failed += $$3 } \
		END { printf "test-logic: %d passed, %d failed\n", passed, failed }'

$(LOGIC_BUILD)/tests/%.log: tests/logic/%.sv $(LOGIC_TEST_MODEL) $(LOGIC_TEST_BENCH) $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)/tests
	$(IVERILOG) -g2012 $(KIT_CELL_FLAGS) -I tests/logic -o $(LOGIC_BUILD)/tests/$*.vvp -s $* $(KIT_CELLS) $(LOGIC_RTL) \
		$(LOGIC_TEST_MODEL) $<
	$(VVP) -n $(LOGIC_BUILD)/tests/$*.vvp > $@.part
	@grep -q " passed, .* failed$$" $@.part || { cat $@.part; echo "$*: no closing line"; exit 1; }
	@mv $@.part $@

# The same testbenches on the synthesised netlist, with the kit's functional
# cell models
test-logic-gates: $(LOGIC_TESTS:tests/logic/%.sv=$(LOGIC_BUILD)/tests_gates/%.log)
	@cat $^ | grep -E "^(PASS|FAIL)" || true
	@cat $^ | awk '/ passed, .* failed$$/ { passed += $$1; failed += $$3 } \
		END { printf "test-logic-gates: %d passed, %d failed\n", passed, failed }'

$(LOGIC_BUILD)/tests_gates/%.log: tests/logic/%.sv $(LOGIC_TEST_MODEL) $(LOGIC_TEST_BENCH) $(LOGIC_BUILD)/turc_logic.v
	@mkdir -p $(LOGIC_BUILD)/tests_gates
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 -I tests/logic -o $(LOGIC_BUILD)/tests_gates/$*.vvp -s $* \
		$(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v $(LOGIC_BUILD)/turc_logic.v \
		$(LOGIC_TEST_MODEL) $<
	$(VVP) -n $(LOGIC_BUILD)/tests_gates/$*.vvp > $@.part
	@grep -q " passed, .* failed$$" $@.part || { cat $@.part; echo "$*: no closing line"; exit 1; }
	@mv $@.part $@

# Bench logic: turc_logic with the offset bench's input search, one Icarus run
BENCH_BUILD := build/bench

benches: $(BENCH_BUILD)/offset_bench.vvp $(BENCH_BUILD)/hysteresis_bench.vvp

$(BENCH_BUILD)/offset_bench.vvp: $(LOGIC_RTL) benches/offset_bench.sv
	@mkdir -p $(BENCH_BUILD)
	$(IVERILOG) -g2012 $(KIT_CELL_FLAGS) -o $@ -s offset_bench $(KIT_CELLS) $(LOGIC_RTL) benches/offset_bench.sv

$(BENCH_BUILD)/hysteresis_bench.vvp: $(LOGIC_RTL) benches/hysteresis_bench.sv
	@mkdir -p $(BENCH_BUILD)
	$(IVERILOG) -g2012 $(KIT_CELL_FLAGS) -o $@ -s hysteresis_bench $(KIT_CELLS) $(LOGIC_RTL) benches/hysteresis_bench.sv

# Layout of turc_comp, drawn by the kit's generators into build/layout
# One Magic script a block, then the top that places them. Magic exits 0
# after an error in a script, so each script's log is searched and its cell
# must have been written. Logs are build/layout/CELL.log.
LAYOUT_BLOCKS := turc_inswitch turc_preamp turc_trimdac turc_latch turc_buffer

layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_BLOCKS) turc_comp; do \
		rm -f build/layout/$$cell.mag; \
		$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
			layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
		if grep '^Error' build/layout/$$cell.log; then echo "layout: $$cell.tcl failed"; exit 1; fi; \
		test -f build/layout/$$cell.mag || { echo "layout: Magic wrote no $$cell.mag"; exit 1; }; \
	done

# Picture of the drawn core for doc/, from the GDS that the extraction writes
PYTHON_EXE ?= python3

layout-png: layout
	signoff extract signoff/turc_comp.toml turc_comp
	$(PYTHON_EXE) scripts/layout_png.py build/extracted/turc_comp.gds doc/turc_comp_layout.png

# Reset test on the RTL, as the command bench of the logic_reset row
reset: $(LOGIC_BUILD)/tests/test_reset.log
	@cat $<

# Tests of the project's own measurement code
test-bench: $(BENCH_BUILD)/test_offset_search.log
	@grep -E "^(PASS|FAIL)" $< || true
	@awk '/ passed, .* failed$$/ { printf "test-bench: %s\n", $$0 }' $<

$(BENCH_BUILD)/test_offset_search.log: tests/bench/test_offset_search.sv benches/offset_bench.sv $(LOGIC_RTL)
	@mkdir -p $(BENCH_BUILD)
	$(IVERILOG) -g2012 $(KIT_CELL_FLAGS) -o $(BENCH_BUILD)/test_offset_search.vvp -s test_offset_search \
		$(KIT_CELLS) $(LOGIC_RTL) benches/offset_bench.sv tests/bench/test_offset_search.sv
	$(VVP) -n $(BENCH_BUILD)/test_offset_search.vvp > $@.part
	@grep -q " passed, .* failed$$" $@.part || { cat $@.part; echo "test_offset_search: no closing line"; exit 1; }
	@mv $@.part $@

test-scripts:
	@mkdir -p build
	@$(TCLSH) tests/scripts.test | tee build/test_scripts.log
	@awk '/Total/ { printf "test-scripts: %d passed, %d failed\n", $$5, $$9 }' build/test_scripts.log

# Generated netlists must equal what their generator writes now
test-generated:
	@mkdir -p build/generated
	$(TCLSH) scripts/divider.tcl build/generated/turc_divider.spice
	$(TCLSH) scripts/trip_gates.tcl build/generated/trip_gates.sp
	@cmp circuits/turc_divider.spice build/generated/turc_divider.spice && \
		cmp benches/trip_gates.sp build/generated/trip_gates.sp && \
		echo "test-generated: 2 passed, 0 failed"

# The whole circuit at tt: ratio outputs over the VBAT staircase
RUN_DIR := build/run/spec/function/tt

run: setup all
	signoff sim signoff/turc.toml function --corner tt --samples 0 --out build/run
	@echo
	@echo "Ratio selected at each VBAT level (clock edges after CAL_DONE, outside the"
	@echo "settling time after each step and the 1% band around each threshold):"
	@grep -E "^(VBAT|errors|checked|skipped)" $(RUN_DIR)/post.log
	@echo "Waveform table: $(RUN_DIR)/function.dat (time, then the columns named in its first line)"

# Project tests, then the whole sign-off run
# Every configuration in signoff/ runs whole; each must end in PASS or OPEN.
SIGNOFF_CONFIGS := signoff/turc_comp.toml signoff/turc.toml

test: setup all test-generated test-scripts test-logic test-logic-gates test-bench test-model
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config | tee build/signoff.$$name.log; \
		tail -n 1 build/signoff.$$name.log | grep -Eq "^SIGNOFF (PASS|OPEN)" || \
			{ echo "test: sign-off of $$config did not pass"; status=1; }; \
	done; exit $$status

# Each block's shortest bench at the crossings of the specification's ranges,
# run once outside CI; the table lands in build/crossings/spec/table.md
CROSSINGS := ff_hot_low,ss_hot,ss_lowrc,ff_highrc
JOBS ?= 4

crossings: setup all
	signoff sim crossings/turc_crossings.toml startup clock delay noise trim offset \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

clean:
	rm -rf build

# Trip point at ss_cold and the 3.3 V threshold with the synthesised logic on
# transistors, to set beside the cosim trip row; run once outside CI
.PHONY: trip-gates

trip-gates: setup logic layout
	signoff sim crossings/turc_crossings.toml trip_gates --corner ss_cold --samples 0 --at vth=3.3 \
		--out build/trip_gates

# Logic bench: the RTL inside the real-number model, one Icarus run at each
# corner with that corner's fitted parameters, LOGIC_BENCH_PARAMS/CORNER.plusargs
# (# starts a comment line, every other line is one plusarg). Failing cases
# are counted on the closing line, failures = N, which is the result to read;
# those listed in the misses file for their corner are counted apart. The
# target itself fails only when a parameter file is missing or garbled, or the
# bench does not compile, crashes or stops before its closing line.
.PHONY: logic-bench

LOGIC_BENCH_BUILD := build/logic_bench
LOGIC_BENCH_SOURCES := $(LOGIC_RTL) model/turc_divider.sv model/turc_comp.sv model/turc.sv benches/logic_bench.sv
LOGIC_BENCH_PARAMS ?= model/params
LOGIC_BENCH_MISSES := tests/cases/logic_bench_misses.txt
LOGIC_BENCH_CORNERS := tt ss_cold ff_hot

logic-bench:
	@mkdir -p $(LOGIC_BENCH_BUILD)
	@$(IVERILOG) -g2012 $(KIT_CELL_FLAGS) -I benches -o $(LOGIC_BENCH_BUILD)/logic_bench.vvp -s logic_bench \
		$(KIT_CELLS) $(LOGIC_BENCH_SOURCES)
	@test -r $(LOGIC_BENCH_MISSES) || { echo "logic-bench: cannot read $(LOGIC_BENCH_MISSES)"; exit 1; }
	@for corner in $(LOGIC_BENCH_CORNERS); do \
		params=$(LOGIC_BENCH_PARAMS)/$$corner.plusargs; log=$(LOGIC_BENCH_BUILD)/$$corner.log; \
		test -f $$params -a -r $$params || { echo "logic-bench: cannot read $$params"; exit 1; }; \
		if grep -v -E '^(#|$$)' $$params | grep -q -v -E '^\+[A-Za-z0-9_]+=[^[:space:]]+$$'; then \
			echo "logic-bench: $$params has a line that is neither a comment nor one plusarg"; exit 1; fi; \
		$(VVP) -n $(LOGIC_BENCH_BUILD)/logic_bench.vvp +seed=1 +corner=$$corner +misses=$(LOGIC_BENCH_MISSES) \
			$$(grep -v -E '^(#|$$)' $$params) > $$log; \
		status=$$?; grep -v '\$$finish called' $$log; \
		test $$status -eq 0 || { echo "logic-bench: vvp exited with $$status at $$corner"; exit 1; }; \
		grep -q "^corner $$corner: cases [0-9]*, failed [0-9]*, listed misses [0-9]*," $$log || \
			{ echo "logic-bench: no closing line at $$corner"; exit 1; }; \
	done
	@cd $(LOGIC_BENCH_BUILD) && cat $(LOGIC_BENCH_CORNERS:%=%.log) | awk \
		'/^corner [a-z_]+: cases / { cases += $$4; failed += $$6; listed += $$9; passing += $$13 } \
		END { printf "cases %d over $(words $(LOGIC_BENCH_CORNERS)) corners, %d listed misses now passing\n", cases, passing; \
			printf "failures = %d\nlisted_misses = %d\n", failed, listed }'

# Stock ORFS flow of turc_logic at the slow and fast corners, in build/flow
.PHONY: flow

flow:
	$(TCLSH) flow/turc_logic.tcl

# Clock-to-output arrival of the routed logic at the flow's two corners, from
# the results of make flow (or of FLOW_DIR)
.PHONY: output-timing

FLOW_DIR ?= build/flow

output-timing:
	FLOW_DIR=$(FLOW_DIR) openroad -no_init -exit scripts/output_timing.tcl 2>&1 | grep -v '^\[INFO'

# Model parameters from the transistor runs, then the model's long runs, each
# recorded in its own section of doc/model.md, failures too. The record
# targets read the plusargs files and never rerun model-params themselves.
.PHONY: model-params model-stats model-trip model-sweep datasheet-plots

MODEL_PARAMS := build/model_params
MODEL_CORNER_PLUSARGS := $(foreach corner,tt ss_cold ff_hot,$(MODEL_PARAMS)/spec/model/$(corner)/model.plusargs)
MODEL_SWEPT_PLUSARGS := $(MODEL_PARAMS)/temp/spec/model/tt_temp_-40.0/model.plusargs \
	$(MODEL_PARAMS)/temp/spec/model/tt_temp_125.0/model.plusargs \
	$(MODEL_PARAMS)/vdd/spec/model/tt_vdd_1.62/model.plusargs \
	$(MODEL_PARAMS)/vdd/spec/model/tt_vdd_1.98/model.plusargs
MODEL_PLUSARGS := $(MODEL_CORNER_PLUSARGS) $(MODEL_SWEPT_PLUSARGS)
MODEL_SOURCES := $(LOGIC_RTL) model/turc_divider.sv model/turc_comp.sv model/turc.sv

MODEL_JOBS ?= 3
MODEL_SWEPT_JOBS ?= 2

# Rows of the model bench that a run printed, every one met except the
# drift from the committed parameters, which this target is there to renew
# and which the temperature and supply points do not have
MODEL_ROWS_MET := awk '/^row / { rows++; if ($$2 != "model_param_drift," && $$3 != "met") failed++ } \
	END { exit !(rows > 0 && failed == 0) }'

model-params: $(MODEL_PLUSARGS)

# The corner run empties build/model_params, so the temperature and supply
# runs at tt go into folders under it afterwards, two cores each. The corners'
# parameters are then copied to model/params, where the model bench compares
# its own fit with them in CI. The runs are judged by their rows, not by the
# exit status of signoff sim, which the drift row sets.
$(MODEL_PLUSARGS) &: scripts/model.tcl scripts/deck.tcl benches/model_dc.sp benches/model_delay.sp \
		benches/model_trim.sp benches/model_divider.sp benches/model_bench.sv benches/noise.sp \
		model/turc_comp.sv
	@rm -f $(MODEL_PLUSARGS)
	@status=0; \
	corners=$$(signoff sim signoff/turc.toml model --corner tt,ss_cold,ff_hot --samples 0 -j $(MODEL_JOBS) \
		--out $(MODEL_PARAMS) 2>&1); \
	echo "$$corners"; \
	echo "$$corners" | $(MODEL_ROWS_MET) || status=1; \
	if [ $$status -eq 0 ]; then \
		signoff sim signoff/turc.toml model --corner tt --at temp=-40,125 --samples 0 -j $(MODEL_SWEPT_JOBS) \
			--out $(MODEL_PARAMS)/temp > $(MODEL_PARAMS)/temp.log 2>&1 & temp=$$!; \
		signoff sim signoff/turc.toml model --corner tt --at vdd=1.62,1.98 --samples 0 -j $(MODEL_SWEPT_JOBS) \
			--out $(MODEL_PARAMS)/vdd > $(MODEL_PARAMS)/vdd.log 2>&1; \
		wait $$temp; \
		cat $(MODEL_PARAMS)/temp.log $(MODEL_PARAMS)/vdd.log; \
		$(MODEL_ROWS_MET) $(MODEL_PARAMS)/temp.log || status=1; \
		$(MODEL_ROWS_MET) $(MODEL_PARAMS)/vdd.log || status=1; \
	fi; \
	for file in $(MODEL_PLUSARGS); do test -f $$file || { echo "model-params: no $$file"; status=1; }; done; \
	grep -q '^\.temp -40' $(MODEL_PARAMS)/temp/spec/model/tt_temp_-40.0/header.spice && \
		grep -q '^\.param vdd=1.62' $(MODEL_PARAMS)/vdd/spec/model/tt_vdd_1.62/header.spice || \
		{ echo "model-params: a swept header lacks its temperature or supply"; status=1; }; \
	$(TCLSH) scripts/model_record.tcl params || status=1; \
	if [ $$status -ne 0 ]; then rm -f $(MODEL_PLUSARGS); echo "model-params: failed"; exit 1; fi
	@mkdir -p model/params
	@for corner in tt ss_cold ff_hot; do \
		{ echo "# Model parameters at $$corner, generated by make model-params (scripts/model.tcl)."; \
		echo "# Do not edit. Rerun make model-params after a change to the comparator or the model bench."; \
		cat $(MODEL_PARAMS)/spec/model/$$corner/model.plusargs; } > model/params/$$corner.plusargs || exit 1; \
	done

# Trim settling in the model: the calibration with the committed ss_cold
# parameters and no noise, once with the logic as built and once with bit 3
# waiting two edges, a patched copy. Each run prints its cases and a closing
# count, which is the result to read.
.PHONY: test-model

MODEL_TEST_BUILD := build/model_test
MODEL_TEST_PARAMS := model/params/ss_cold.plusargs
MODEL_TEST_SOURCES := model/turc_divider.sv model/turc_comp.sv model/turc.sv tests/model/test_trim_settling.sv

test-model: $(MODEL_TEST_BUILD)/product.log $(MODEL_TEST_BUILD)/two_edges.log
	@grep -hE "^(PASS|FAIL)" $^ || true
	@cat $^ | awk '/ passed, .* failed$$/ { passed += $$1; failed += $$3 } \
		END { printf "test-model: %d passed, %d failed\n", passed, failed }'

$(MODEL_TEST_BUILD)/two_edges/turc_logic.sv: $(LOGIC_RTL) tests/cases/bit3_two_edges.patch
	@mkdir -p $(@D)
	cp $(LOGIC_RTL) $@.part
	patch --quiet --no-backup-if-mismatch $@.part tests/cases/bit3_two_edges.patch
	@mv $@.part $@

$(MODEL_TEST_BUILD)/product.vvp: $(LOGIC_RTL) $(MODEL_TEST_SOURCES) benches/model_harness.svh
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 $(KIT_CELL_FLAGS) -I benches -o $@ -s test_trim_settling $(KIT_CELLS) $(LOGIC_RTL) \
		$(MODEL_TEST_SOURCES)

$(MODEL_TEST_BUILD)/two_edges.vvp: $(MODEL_TEST_BUILD)/two_edges/turc_logic.sv $(MODEL_TEST_SOURCES) benches/model_harness.svh
	$(IVERILOG) -g2012 $(KIT_CELL_FLAGS) -I benches -o $@ -s test_trim_settling $(KIT_CELLS) $< \
		$(MODEL_TEST_SOURCES)

# The simulator takes the first of repeated plusargs, so +noise_mv=0 comes
# ahead of the committed ones.
$(MODEL_TEST_BUILD)/%.log: $(MODEL_TEST_BUILD)/%.vvp $(MODEL_TEST_PARAMS)
	@grep -q '^+trim_tau_ns=' $(MODEL_TEST_PARAMS) || { echo "test-model: $(MODEL_TEST_PARAMS) has no +trim_tau_ns"; exit 1; }
	$(VVP) -n $< +schedule=$* +noise_mv=0 $$(grep '^+' $(MODEL_TEST_PARAMS)) > $@.part
	@grep -q " passed, .* failed$$" $@.part || { cat $@.part; echo "test-model $*: no closing line"; exit 1; }
	@mv $@.part $@

build/model_stats/model_stats.vvp: $(MODEL_SOURCES) benches/model_stats.sv benches/model_harness.svh
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 $(KIT_CELL_FLAGS) -I benches -o $@ -s model_stats $(KIT_CELLS) $(filter %.sv,$^)

build/model_trip/model_trip.vvp: $(MODEL_SOURCES) benches/model_trip.sv benches/model_harness.svh
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 $(KIT_CELL_FLAGS) -I benches -o $@ -s model_trip $(KIT_CELLS) $(filter %.sv,$^)

build/model_sweep/model_sweep.vvp: $(MODEL_SOURCES) benches/model_sweep.sv benches/model_harness.svh
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 $(KIT_CELL_FLAGS) -I benches -o $@ -s model_sweep $(KIT_CELLS) $(filter %.sv,$^)

model-stats: $(MODEL_CORNER_PLUSARGS) build/model_stats/model_stats.vvp
	$(TCLSH) scripts/model_record.tcl stats

model-trip: $(MODEL_PLUSARGS) build/model_trip/model_trip.vvp
	$(TCLSH) scripts/model_record.tcl trip

model-sweep: $(MODEL_PARAMS)/spec/model/tt/model.plusargs build/model_sweep/model_sweep.vvp
	$(TCLSH) scripts/model_record.tcl sweep

# Plots of the recorded runs, which stop when their data is missing
datasheet-plots:
	$(TCLSH) scripts/datasheet_plots.tcl
