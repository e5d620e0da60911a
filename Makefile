# Hemtrip build and checks

BUILD := build
VVP := $(BUILD)/rtl/hemtrip_ctrl.vvp
CORNER ?= tt

.PHONY: all rtl sensor test clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/hemtrip_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Whole sensor through calibration and the function sequence, figures printed
sensor: rtl
	signoff sim signoff/hemtrip.toml func --corner $(CORNER)

# Every configuration under signoff/, whole
test: rtl
	bash scripts/signoff_all.sh

clean:
	rm -rf $(BUILD)
