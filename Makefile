# Modulator build

SHELL := /bin/bash

IVERILOG       ?= iverilog
IVERILOG_FLAGS  = -g2012 -Wall -Wno-timescale
BUILD_DIR       = build
LOGIC_DIR       = $(BUILD_DIR)/logic
LOGIC_SOURCES   = rtl/allocation_cosim.sv rtl/allocation.sv
LOGIC_COSIM     = $(LOGIC_DIR)/allocation_cosim.vvp
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: logic benches run test clean speed-reference

# Compile allocation logic for d_cosim
logic: $(LOGIC_COSIM)

$(LOGIC_COSIM): $(LOGIC_SOURCES) | $(LOGIC_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -s allocation_cosim -o $@ $(LOGIC_SOURCES)

$(LOGIC_DIR):
	mkdir -p $@

# Draw DAC1 with the kit's PCells
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout

layout: $(BUILD_DIR)/layout/dac1.gds

$(BUILD_DIR)/layout/dac1.gds: layout/dac1.py
	$(LAYOUT_PYTHON) layout/dac1.py $@

# Regenerate the OTA loop benches
benches:
	python3 benches/loop_benches.py

# Convert +0.25 V at tt, show the bench's log as it grows, then print its codes and figures
# The log is followed until signoff ends, and the recipe exits with signoff's own code.
RUN_DIR     = $(BUILD_DIR)/signoff/modulator.sim.modulator
RUN_LOG     = $(RUN_DIR)/spec/modulator/tt/command.log
RUN_FIGURES = 'clock codes: ' 'clock pointers: ' 'mean code over clocks ' 'dc_error_mv = ' \
              'supply power ' 'power_mw = ' 'agreement_mv = '

run: logic layout
	@rm -f $(RUN_LOG); \
	signoff sim signoff/modulator.toml modulator --corner tt --samples 0 --out $(RUN_DIR) & signoff=$$!; \
	while kill -0 $$signoff 2>/dev/null && [ ! -f $(RUN_LOG) ]; do sleep 1; done; \
	if [ -f $(RUN_LOG) ]; then tail -n +1 -F --pid=$$signoff $(RUN_LOG); fi; \
	wait $$signoff; status=$$?; \
	if [ ! -s $(RUN_LOG) ]; then \
	  echo "make run: signoff sim left no bench log at $(RUN_LOG)" >&2; \
	  [ $$status -ne 0 ] || status=1; exit $$status; \
	fi; \
	echo; echo "Modulator bench at tt ($(RUN_LOG)):"; \
	for figure in $(RUN_FIGURES); do \
	  grep -m 1 -e "^$$figure" $(RUN_LOG) || { \
	    echo "make run: $(RUN_LOG) holds no line '$$figure'" >&2; [ $$status -ne 0 ] || status=1; }; \
	done; \
	exit $$status

# Time the machine on the fixed ring-oscillator deck
speed-reference:
	python3 benches/speed_reference.py

# Machine speed, unit tests, then every sign-off configuration whole on the drawn DAC1
# The configurations run side by side, each signoff run in its own build/signoff/NAME
# with its output in build/signoff-NAME.log, which is printed once all have ended,
# with the run's cost from benches/run_cost.py and its CPU over its wall time on
# this machine's cores. The recipe fails when any of them fails.
# The shell's times, written to a file since a pipe would read a subshell's, gives
# the CPU of every process that the runs waited for.
# A command bench holds one of signoff's cores but runs its transistor run and its
# block runs side by side, and signoff starts the benches in the order of the rows.
# The modulator configuration is therefore given three times the machine's cores, so
# that the short decks and the data-weighted record, whose rows come after the loop
# benches', run beside the eight modulator benches and not after them.
test: logic layout
	python3 benches/speed_reference.py
	@echo "pending list (signoff/pending), every figure not yet met and every item not yet built:"
	@cat signoff/pending
	python3 -m pytest -q tests
	@cores=$$(nproc); start=$$(date +%s); pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); log=$(BUILD_DIR)/signoff-$$name.log; \
	  jobs=$$cores; [ $$name != modulator ] || jobs=$$(( 3 * cores )); \
	  echo "signoff run $$config -j $$jobs > $$log"; \
	  signoff run $$config -j $$jobs > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	wall=$$(( $$(date +%s) - start )); \
	for config in $(SIGNOFF_CONFIGS); do \
	  log=$(BUILD_DIR)/signoff-$$(basename $$config .toml).log; \
	  echo; echo "== signoff run $$config ($$log)"; cat $$log; \
	done; \
	times > $(BUILD_DIR)/signoff-times.txt; \
	echo; echo "cost of the sign-off run (benches/run_cost.py):"; \
	python3 benches/run_cost.py --times $(BUILD_DIR)/signoff-times.txt --wall $$wall --cores $$cores \
	  $(addprefix $(BUILD_DIR)/signoff/,$(notdir $(SIGNOFF_CONFIGS:.toml=))) || status=1; \
	[ $$status -eq 0 ] || echo "make test: a signoff run or its cost report failed" >&2; \
	exit $$status

clean:
	rm -rf $(BUILD_DIR)
