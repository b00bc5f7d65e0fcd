# Modulator build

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

# Convert +0.25 V at tt and print the codes and their mean
run: logic layout
	signoff sim signoff/modulator.toml modulator_dc --corner tt --samples 0

# Time the machine on the fixed ring-oscillator deck
speed-reference:
	python3 benches/speed_reference.py

# Machine speed, unit tests, then every sign-off configuration whole on the drawn DAC1
test: logic layout
	python3 benches/speed_reference.py
	python3 -m pytest -q tests
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD_DIR)
