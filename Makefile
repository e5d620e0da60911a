# Hemtrip build and checks

BUILD := build
VVP := $(BUILD)/rtl/hemtrip_ctrl.vvp
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
CORE_GDS := $(BUILD)/gds/hemtrip_core.gds
CORNER ?= tt
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/hemtrip_ctrl/base
LOGIC_NETLIST := $(BUILD)/gates/hemtrip_ctrl.spice
ARMED_STATE := $(BUILD)/gates/hemtrip_ctrl_armed.ic
ARMED_RUN := $(BUILD)/gates/armed
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KIT_MODELS := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)

.PHONY: all rtl venv pytest layout rules flow logic-netlist sensor test checks crossings mismatch datasheet-runs normal-current datasheet-plots clean

all: rtl layout

rtl: $(VVP)

# Kit's cell models as libraries, so that only the clock gate joins the design
# and hemtrip_ctrl stays the one top module that d_cosim loads. Icarus says
# sorry for the models' edge-sensitive ifnone paths, which carry timing only.
$(VVP): rtl/hemtrip_ctrl.sv $(KIT_MODELS)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $< $(addprefix -l ,$(KIT_MODELS)) 2> $@.log || { cat $@.log; exit 1; }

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

# Control logic through the OpenROAD flow, figures printed
flow:
	python3 flow/run.py $(BUILD)/flow

$(FLOW_RESULTS)/6_final.v: rtl/hemtrip_ctrl.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl) flow/run.py
	python3 flow/run.py $(BUILD)/flow

# Routed logic on the kit's cells, which the idd testbench simulates
logic-netlist: $(LOGIC_NETLIST) $(ARMED_STATE)

$(LOGIC_NETLIST): $(FLOW_RESULTS)/6_final.v rtl/hemtrip_ctrl.sv flow/logic_netlist.py
	python3 flow/logic_netlist.py $< rtl/hemtrip_ctrl.sv $(KIT_CELLS) $(FLOW_RESULTS)/6_final.spef $@

# State of the routed logic once armed, from a gate-level run, where idd starts
$(ARMED_STATE): $(FLOW_RESULTS)/6_final.v benches/logic/hemtrip_ctrl_armed_tb.sv flow/logic_state.py flow/logic_netlist.py
	rm -rf $(ARMED_RUN) && mkdir -p $(ARMED_RUN)
	iverilog -g2012 -o $(ARMED_RUN)/armed.vvp benches/logic/hemtrip_ctrl_armed_tb.sv $< $(addprefix -l ,$(KIT_MODELS)) \
		2> $(ARMED_RUN)/build.log || { cat $(ARMED_RUN)/build.log; exit 1; }
	cd $(ARMED_RUN) && vvp -n armed.vvp > run.log 2>&1 || { cat run.log; exit 1; }
	grep -q '^armed at' $(ARMED_RUN)/run.log || { cat $(ARMED_RUN)/run.log; exit 1; }
	python3 flow/logic_state.py $< $(ARMED_RUN)/armed.vcd hemtrip_ctrl_armed_tb/dut xlogic $@

# Whole sensor through calibration and the function sequence, figures printed
sensor: rtl layout
	signoff sim signoff/hemtrip.toml func --corner $(CORNER)

# Own tests and layout rules, then every configuration under signoff/, whole.
# The processor time of all of it is printed, and more than 90 minutes fails,
# so that a machine with two cores still finishes within CI's two hours,
# unless signoff/pending holds ci-run-time open.
test:
	python3 scripts/cpu_time.py --name "make test" --limit-minutes 90 --pending signoff/pending ci-run-time -- $(MAKE) --no-print-directory checks

checks: rtl pytest rules logic-netlist
	bash scripts/signoff_all.sh

# Block testbenches at the crossings of the specification's ranges, and the
# blocks' mismatch at tt, both outside CI; doc/corners.rst holds their results.
# The trip testbench runs ten samples at the two cold skewed corners, where a
# sample of seed 7 once stopped the simulator at the comparator's flip.
CROSSINGS := signoff/crossings/hemtrip_crossings.toml
CROSSING_BENCHES := footer leak dac comparator ratios bias calsrc copy_output guard edge
CROSSING_CORNERS := ss_cold,ff_low_hot,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_bcs,ff_wcs
CROSSING_TRIP_CORNERS := sf_cold,fs_cold

crossings: rtl layout
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out $(BUILD)/crossings
	signoff sim $(CROSSINGS) trip --corner $(CROSSING_TRIP_CORNERS) --samples 10 --seed 7 -j 2 --out $(BUILD)/crossings_trip

mismatch: rtl layout
	signoff sim $(CROSSINGS) dac bias calsrc --corner tt --samples 12 --out $(BUILD)/mismatch

# Datasheet sweeps, outside CI; doc/records keeps their figures. signoff sim
# exits 1 where a run misses a row, as func does at 1 nF, so its status is
# ignored and records.py fails instead on any run that did not finish.
DATASHEET := signoff/records/hemtrip_datasheet.toml
RECORD := $(PYTHON) scripts/records.py
CURRENTS := 40 48 64 96 128 186
SUPPLY_CODES := 1 2 4 8 16 24 31

datasheet-runs: rtl layout venv
	-signoff sim signoff/hemtrip.toml func --corner tt,ss_cold --at domain_cap=200p,500p,1n --out $(BUILD)/datasheet/func
	signoff sim $(DATASHEET) current_sweep --corner tt,ss_cold,ff_hot --out $(BUILD)/datasheet/current
	signoff sim $(DATASHEET) supply_sweep --corner tt --out $(BUILD)/datasheet/supply
	$(RECORD) $(BUILD)/datasheet/func func doc/records/decision_time.csv \
		decision_code1_us decision_us decision_code31_us --made-by "make datasheet-runs"
	$(RECORD) $(BUILD)/datasheet/current current_sweep doc/records/current_sweep.csv \
		$(foreach current,$(CURRENTS),decision_$(current)u_us) vgnd_10u vgnd_25u vgnd_50u vgnd_100u vgnd_150u vgnd_200u \
		--made-by "make datasheet-runs"
	$(RECORD) $(BUILD)/datasheet/supply supply_sweep doc/records/supply_sweep.csv \
		$(foreach code,$(SUPPLY_CODES),low_code$(code)_ua high_code$(code)_ua) --made-by "make datasheet-runs"

# Whole sensor's current in normal mode at ff_hot, with the routed logic at
# transistor level and CLK running, outside CI. The status is ignored because
# the rows of tt are judged at ff_hot here; records.py fails on an unfinished run.
normal-current: rtl layout venv logic-netlist
	-signoff sim signoff/hemtrip.toml idd --corner ff_hot --out $(BUILD)/records/normal_current
	$(RECORD) $(BUILD)/records/normal_current idd doc/records/normal_current.csv \
		normal_ua sensor_normal_ua logic_normal_ua idd_16u_ua idd_48u_ua test_ua logic_ua --made-by "make normal-current"

# Plots of the datasheet from doc/records
datasheet-plots: venv
	$(PYTHON) scripts/datasheet_plots.py

clean:
	rm -rf $(BUILD)

# Control logic's testbench and reset test in Icarus, outside signoff
.PHONY: logic
logic:
	python3 benches/logic.py $(BUILD)/logic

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
