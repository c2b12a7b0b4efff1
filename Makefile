# fairtap build, benches and sign-off

PYTHON ?= python3
CORNER ?= typical
BUILD := build
COSIM := $(BUILD)/cosim
BANDS := 0 1 2 3

# CTRL for the loop bench: enable, manual, band in bits 4:3
loop_ctrl = $(shell echo $$(( 0x05 | ($(1) << 3) )))

.PHONY: budget all cosim test own-tests signoff pending loop loop-whole loop-behavioural line spe model model-params logic tuning plots clean lag spur crossings layout layout-plot jitter-plot flow flow-plot

all: cosim

# Co-simulated controller
cosim: $(foreach band,$(BANDS),$(COSIM)/fairtap_loop_b$(band).so) $(COSIM)/fairtap_ctrl.so $(COSIM)/fairtap_ctrl_manual.so

$(COSIM)/fairtap_loop_b%.so: rtl/fairtap_ctrl.sv bench/cosim/fairtap_ctrl_cosim.v scripts/build_cosim.sh
	scripts/build_cosim.sh $(COSIM) fairtap_loop_b$* 1 $(call loop_ctrl,$*)

$(COSIM)/fairtap_ctrl.so: rtl/fairtap_ctrl.sv bench/cosim/fairtap_ctrl_cosim.v scripts/build_cosim.sh
	scripts/build_cosim.sh $(COSIM) fairtap_ctrl 0 0

# Manual mode in band 0 without a reset, for the reset bench
$(COSIM)/fairtap_ctrl_manual.so: rtl/fairtap_ctrl.sv bench/cosim/fairtap_ctrl_cosim.v scripts/build_cosim.sh
	scripts/build_cosim.sh $(COSIM) fairtap_ctrl_manual 1 5

# Main job: the closed loop at one corner on the drawn line's extraction, as in the sign-off run,
# as the split (settling run and check run), and the model on the same step
loop: cosim layout
	$(PYTHON) bench/model.py --bench loop --corner $(CORNER) --dir $(BUILD)/loop/$(CORNER)

# The whole 60-cycle transistor loop at any corner, without the split (25 to 50 CPU minutes at 72 cycles)
loop-whole: cosim layout
	$(PYTHON) bench/model.py --bench loop --whole --corner $(CORNER) --dir $(BUILD)/loop-whole/$(CORNER)

# The same loop with every analog block behavioural, the line on the model's typical test parameters
loop-behavioural: cosim
	PYTHONPATH=python $(PYTHON) -m fairtap_bench.closedloop --behavioural all \
		--params tests/cases/model_typical.params --dir $(BUILD)/loop/behavioural

line spe model lag spur:
	signoff sim signoff/fairtap.toml $@ --corner $(CORNER)

# Deck benches at the four crossings of process, supply, temperature and RC (outside CI)
CROSSING_BENCHES ?= refbuf clkdiv tapsamp combiner_spine lanes line lockpat reset
crossings: cosim
	scripts/crossings.sh $(BUILD)/crossings $(CROSSING_BENCHES)

# The logic bench's typical parameters: the model bench at typical on the extracted line, its
# model.params copied under a line naming this target and the commit it ran on (about 11 CPU minutes).
# signoff sim exits non-zero on any missed row, the staleness rows of the old file among them, so
# the run is taken once the bench has printed cpu_min, after its parameters and model runs.
PARAMS_RUN := $(BUILD)/model-params
model-params: cosim layout
	commit=$$(git describe --always --dirty); \
	signoff sim signoff/fairtap.toml model --corner typical --out $(PARAMS_RUN); \
	grep -q '^cpu_min = ' $(PARAMS_RUN)/spec/model/typical/command.log && \
	test -s $(PARAMS_RUN)/spec/model/typical/model.params && \
	{ echo "# make model-params: model bench at typical on the extracted line, commit $$commit"; \
	  cat $(PARAMS_RUN)/spec/model/typical/model.params; } > tests/cases/model_typical.params

# The plan's jitter budget and its comparison factor against a ring PLL
budget:
	$(PYTHON) budget/jitter_budget.py budget/fairtap.toml

# Controller tests and the logic bench around the model, in Icarus
logic:
	bash bench/logic/run.sh

# Tuning sweep of the schematic line, every band over vctrl
tuning:
	$(PYTHON) bench/tuning.py --dir $(BUILD)/tuning

# Datasheet plots from the last whole sign-off run (make test): the model bench's typical line
# tables and the loop bench's typical settling run, both on the drawn line's extraction
SIGNOFF_RUN := $(BUILD)/signoff/fairtap/spec
plots:
	commit=$$(git describe --always --dirty); \
	$(PYTHON) scripts/plot_figures.py --params $(SIGNOFF_RUN)/model/typical/model.params \
		--loop $(SIGNOFF_RUN)/loop/typical \
		--tuning-title "Line tuning, typical, extracted line (model bench, sign-off run on $$commit)" \
		--lock-title "Settling run, typical, line fitted to its extraction (loop bench, sign-off run on $$commit)"

# Phase noise by source at the farthest lane tap, from the jitter bench at the slow corner on the
# extracted line (about 5 CPU minutes). signoff sim exits non-zero on any missed row, so the plot
# is drawn once the bench has printed cpu_min and written its density table.
JITTER_RUN := $(BUILD)/jitter
jitter-plot: layout
	commit=$$(git describe --always --dirty); \
	signoff sim signoff/fairtap.toml jitter --corner slow --out $(JITTER_RUN); \
	grep -q '^cpu_min = ' $(JITTER_RUN)/spec/jitter/slow/command.log && \
	$(PYTHON) scripts/plot_jitter.py $(JITTER_RUN)/spec/jitter/slow/jitter_density.csv doc/plots/jitter.png \
		--title "Random jitter estimate by source, slow corner, extracted line (make jitter-plot, commit $$commit)"

# Drawn delay line from the kit's Magic device generators, its extraction with merged fingers for
# simulation, and its picture for the datasheet. BUILD=folder draws and extracts into another folder.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout:
	rm -f $(foreach cell,vcdl vcdl_stage,$(BUILD)/gds/$(cell).gds $(BUILD)/extracted_own/$(cell).spice)
	BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/vcdl.tcl < /dev/null
	test -s $(BUILD)/gds/vcdl.gds && test -s $(BUILD)/gds/vcdl_stage.gds
	BUILD=$(BUILD) CELL=vcdl magic -dnull -noconsole -rcfile $(MAGICRC) layout/vcdl_extract.tcl < /dev/null
	BUILD=$(BUILD) CELL=vcdl_stage magic -dnull -noconsole -rcfile $(MAGICRC) layout/vcdl_extract.tcl < /dev/null
	test -s $(BUILD)/extracted_own/vcdl.spice && test -s $(BUILD)/extracted_own/vcdl_stage.spice

layout-plot: layout
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $(BUILD)/gds/vcdl.gds doc/plots/vcdl_layout.png

# The controller through the kit's stock OpenROAD flow on sky130hd, up to its final report, and the
# picture of the routed block for the datasheet
FLOW_GDS := $(BUILD)/flow/results/sky130hd/fairtap_ctrl/base/6_final.gds

flow:
	bash flow/run.sh $(BUILD)/flow

$(FLOW_GDS): rtl/fairtap_ctrl.sv flow/run.sh flow/config.mk flow/constraint.sdc flow/corner_slack.tcl
	bash flow/run.sh $(BUILD)/flow

flow-plot: $(FLOW_GDS)
	$(KLAYOUT_PYTHON) scripts/plot_flow.py $(FLOW_GDS) doc/plots/fairtap_ctrl_layout.png

# Tests
own-tests: cosim
	$(PYTHON) -m pytest -q tests

# Both configurations at once: the drawn line's own, then every row of the design. The line's
# log is printed after the design's, so each verdict stands at the end of its own output.
# Simulations run at once slow each other down: eight copies of one spe detector deck took 9% more
# CPU time each than six, twelve 19% and sixteen 33%. So each bench runs at most two ngspice runs
# at once, and the command benches together leave a core for the decks that signoff runs itself.
SIGNOFF_JOBS ?= $(shell nproc)
NGSPICE_JOBS ?= 2
NGSPICE_SLOTS ?= $(shell n=$$(nproc); echo $$(( n > 2 ? n - 1 : 1 )))
signoff: cosim layout
	@mkdir -p $(BUILD)
	signoff run -j 1 signoff/vcdl.toml > $(BUILD)/signoff-vcdl.log 2>&1 & drawn=$$!; \
	FAIRTAP_NGSPICE_JOBS=$(NGSPICE_JOBS) FAIRTAP_NGSPICE_SLOTS=$(NGSPICE_SLOTS) \
	FAIRTAP_NGSPICE_SLOT_DIR=$(abspath $(BUILD))/ngspice-slots \
	signoff run -j $(SIGNOFF_JOBS) signoff/fairtap.toml; design=$$?; \
	wait $$drawn; line=$$?; \
	echo "== signoff run signoff/vcdl.toml"; cat $(BUILD)/signoff-vcdl.log; \
	[ $$design -eq 0 ] && [ $$line -eq 0 ]

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: cosim own-tests
	$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf $(BUILD)
