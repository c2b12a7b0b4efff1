# fairtap build, benches and sign-off

PYTHON ?= python3
CORNER ?= typical
BUILD := build
COSIM := $(BUILD)/cosim
BANDS := 0 1 2 3

# CTRL for the loop bench: enable, manual, band in bits 4:3
loop_ctrl = $(shell echo $$(( 0x05 | ($(1) << 3) )))

.PHONY: all cosim test own-tests signoff pending loop loop-behavioural line spe tuning plots clean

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

# Main job: the closed loop on transistors at one corner
loop: cosim
	$(PYTHON) bench/loop.py --corner $(CORNER) --dir $(BUILD)/loop/$(CORNER)

# The same loop with every analog block behavioural
loop-behavioural: cosim
	$(PYTHON) bench/loop.py --corner typical --behavioural all --dir $(BUILD)/loop/behavioural

line spe:
	signoff sim signoff/fairtap.toml $@ --corner $(CORNER)

# Datasheet plots, from the tuning sweep and the typical loop run of 'make loop'
tuning:
	$(PYTHON) bench/tuning.py --dir $(BUILD)/tuning

plots: tuning
	$(PYTHON) scripts/plot_figures.py --tuning $(BUILD)/tuning/tuning.csv --loop $(BUILD)/loop/typical

# Tests
own-tests: cosim
	$(PYTHON) -m pytest -q tests
	$(PYTHON) tests/reset_bench.py

signoff: cosim
	signoff run signoff/fairtap.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: cosim own-tests
	$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf $(BUILD)
