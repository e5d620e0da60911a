# Hemtrip build and checks

BUILD := build
VVP := $(BUILD)/rtl/hemtrip_ctrl.vvp
CORNER ?= tt

.PHONY: all rtl layout sensor test clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/hemtrip_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Sense core drawn with the kit's PCells, rebuilt every time since it takes seconds
layout:
	mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/hemtrip_core.py

# Whole sensor through calibration and the function sequence, figures printed
sensor: rtl
	signoff sim signoff/hemtrip.toml func --corner $(CORNER)

# Every configuration under signoff/, whole
test: rtl layout
	bash scripts/signoff_all.sh

clean:
	rm -rf $(BUILD)
