# Hemtrip build and checks

BUILD := build
VVP := $(BUILD)/rtl/hemtrip_ctrl.vvp
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
CORE_GDS := $(BUILD)/gds/hemtrip_core.gds
CORNER ?= tt

.PHONY: all rtl venv pytest layout rules sensor test crossings mismatch clean

all: rtl layout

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

# Sense core drawn with the kit's PCells, rebuilt every time since it takes seconds
layout:
	mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/hemtrip_core.py

# LU.b and the wide-line spacing rules on the drawn core
rules: venv layout
	$(PYTHON) scripts/layout_rules.py $(CORE_GDS) hemtrip_core

# Whole sensor through calibration and the function sequence, figures printed
sensor: rtl layout
	signoff sim signoff/hemtrip.toml func --corner $(CORNER)

# Own tests and layout rules, then every configuration under signoff/, whole
test: rtl pytest rules
	bash scripts/signoff_all.sh

# Block testbenches at the crossings of the specification's ranges, and the
# blocks' mismatch at tt, both outside CI; doc/corners.rst holds their results
CROSSINGS := signoff/crossings/hemtrip_crossings.toml
CROSSING_BENCHES := footer leak dac comparator ratios bias calsrc copy_output
CROSSING_CORNERS := ss_cold,ff_low_hot,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_bcs,ff_wcs

crossings: rtl layout
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out $(BUILD)/crossings

mismatch: rtl layout
	signoff sim $(CROSSINGS) dac bias calsrc --corner tt --samples 12 --out $(BUILD)/mismatch

clean:
	rm -rf $(BUILD)

# Records of the model, outside CI; doc/records/ holds their results. A failed
# simulation still leaves its row, marked none, and fails the target.
RECORDS := signoff/records/hemtrip_records.toml
RECORDS_OUT := $(BUILD)/records
ALL_CODES := 1,2,3,4,5,6,7,8,9,10,11,12,13,14,15,16,17,18,19,20,21,22,23,24,25,26,27,28,29,30,31

.PHONY: code-sweep model-mismatch

code-sweep: rtl layout venv
	-signoff sim $(RECORDS) code_sweep --corner tt --at code=$(ALL_CODES) -j 2 --out $(RECORDS_OUT)/code_sweep
	-signoff sim $(RECORDS) model_blocks --corner tt --out $(RECORDS_OUT)/model_tt
	$(PYTHON) model/code_sweep.py $(RECORDS_OUT)/code_sweep/spec/code_sweep \
		$(RECORDS_OUT)/model_tt/spec/model_blocks/tt doc/records/code_sweep.csv

model-mismatch: rtl layout venv
	-signoff sim $(RECORDS) model_blocks --corner tt --samples 20 -j 2 --out $(RECORDS_OUT)/model_mismatch
	$(PYTHON) model/mismatch.py $(RECORDS_OUT)/model_mismatch/spec/model_blocks doc/records/model_mismatch.csv
