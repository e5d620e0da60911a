# Hemtrip build and checks

BUILD := build
VVP := $(BUILD)/rtl/hemtrip_ctrl.vvp
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
CORE_GDS := $(BUILD)/gds/hemtrip_core.gds
CORNER ?= tt

.PHONY: all rtl venv pytest layout rules sensor test clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/hemtrip_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Python packages that the project imports
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --requirement requirements.txt
	touch $@

pytest: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Stub until the core's drawing script lands
layout:
	@test -f $(CORE_GDS) || { echo "error: $(CORE_GDS) is missing, the core is not drawn yet" >&2; exit 1; }

# LU.b and the wide-line spacing rules on the drawn core
rules: venv layout
	$(PYTHON) scripts/layout_rules.py $(CORE_GDS) hemtrip_core

# Whole sensor through calibration and the function sequence, figures printed
sensor: rtl
	signoff sim signoff/hemtrip.toml func --corner $(CORNER)

# Own tests and layout rules, then every configuration under signoff/, whole
test: rtl pytest rules
	bash scripts/signoff_all.sh

clean:
	rm -rf $(BUILD)
