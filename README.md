# Hemtrip

Hemtrip is a built-in quiescent-current (IDDQ) sensor for one power-gated 1.2 V logic domain of a power-management chip, in IHP SG13G2 with sg13_lv MOS, from 1.08 to 1.32 V and 0 to 70 C. It sits in the domain's ground return. In normal mode a stacked NMOS footer carries the domain to ground. In test mode the footer opens, the domain's quiescent current flows through an isolating switch into a diode-connected NMOS, and a 1:32 copy of it meets a binary-weighted PMOS threshold at a high-impedance node. PASS_FAIL goes high when the domain draws more than 4 uA x CODE. A blanking input holds the footer on through input transitions, so switching current never reaches the sense diode.

The mirror, the threshold DAC and the comparator carry ratio errors of several percent, so the sensor calibrates after every reset. With the footer carrying the domain and the isolating switch open, a cascoded PMOS source pushes 64 x IREF (32 uA) into the sense diode, the code is forced to 8, and a six-bit successive-approximation search in the control logic trims the threshold unit until the comparator trips.

```
      domain supply                          VDD
            |                                 |
         [I_DDQ]      IREF --> bias ---+--> calibration source, 64 x IREF --CAL_ON--+
            |                          |                                           |
 VGND ------+------ 200 pF             +--> trim DAC (6 bit) --> threshold DAC     |
  |    |                                                       (5 bit, PMOS)       |
  |   MF1 <-- FOOT_ON                                               |              |
  |    +--- MID, held at VGND by a guard while sensing               v              |
  |   MF2 <-- FOOT_ON                                  X, high impedance --> comparator --> PASS_FAIL
  |    |                                                             ^    (Schmitt)  |
  |   VSS                                         copy M2, 1:32, cascoded             |
  |                                                                  |              |
  +--- isolating switch (ISO_ON) --- SNS --- sense diode M1 ----------+--------------+

 control logic (SystemVerilog): synchronisers, arming, SAR, trim register
   inputs  CLK RST_N TEST BLANK CODE[4:0] TRIM_LOAD TRIM_I[5:0] and the comparator
   outputs CAL_DONE TRIM_O[5:0] SENSING and the blocks' controls
```

## Results

Every figure below is from the last CI run, `.ci/run` on a clean clone with an empty HOME, whose `make test` ran `signoff run signoff/hemtrip.toml` and `signoff run signoff/hemtrip_core.toml`. hemtrip.toml ended SIGNOFF OPEN, with the rows of signoff/pending open, and hemtrip_core.toml SIGNOFF PASS. `make test` took 104.5 processor minutes, 21.4 minutes on 8 cores, over the budget of 90 that signoff/pending holds open. The next clean-clone run, after changes to the testbenches that leave every figure the same, took 114.6, and the run before took 113.3 (its trip and drift runs stopped at one sample each). The sense mirror and the comparator (hemtrip_core) are simulated from their extracted layout, and the other blocks from their schematics with estimated wire loads. The control logic is co-simulated in Icarus in every whole-sensor testbench except idd, which runs its routed netlist on the kit's cells at transistor level, started in the armed state that a gate-level run of the same netlist reaches. doc/datasheet.rst gives the sensor's use, its timing, the supply current against code and the plots, and its electrical table names the testbench of each row.

| Row | Limit | Result | Corner |
|---|---|---|---|
| Function at typical and at every corner (failed checks) | 0 | 0 | every corner |
| Trip threshold error at code 8 after calibration, mean +-3 sigma of 10 samples | +-8 % | -2.15 to +1.66 % | ss_hot |
| Trip threshold error at code 8, trim at midscale, mean +-3 sigma (reported) | none | -8.96 to +11.34 % | ff_hot, ss_cold |
| Footer drop at 10 mA | 25 mV | 19.1 mV | ss_hot |
| Virtual-ground rise at 48 uA, code 8 | 0.5 V | 0.30 V | ss_cold |
| Decision time at 48 uA, code 8 | 5 us | 2.01 us | ss_cold |
| Clock cycles from reset release to CAL_DONE | 64 | 55 | every corner |
| Calibrated code against the ideal code (the last trim that the copy wins at the settled comparator) | 1 step | 1 step | ss_hot |
| Supply current in test mode at code 8, logic included | 6 uA | 4.35 uA | tt |
| Opened-footer leakage with VGND at VDD (stretch) | 300 nA | 10.8 nA | ff_hot |
| Threshold error over codes 4 to 31, model (stretch) | 4 % | -1.02 to +0.10 % | ss_hot, ss_cold |
| Comparator noise referred to the domain current, estimate from .noise (stretch) | none | 35.4 nA rms | ss_cold |
| Model against transistors at code 8 | +-3 % | -1.29 % | ss_hot |
| Logic testbench (failed checks) and unknown outputs after reset | 0 | 0 and 0 | no corner |
| Flow violations, setup and hold slack at slow and fast Liberty with 5 % derate | 0, 0 ns, 0 ns | 0, 18.7 ns, 0.115 ns | no corner |
| Arming cases of the project (failed checks) | 0 | 0 | every corner |
| CODE 0 flags 1 uA (project, failed checks) | 0 | 0 | every corner |
| VGND's rise at the TEST and RST_N edges while sensing at 48 uA (project) | 50 mV | 0.68 mV | ff_hot |
| Trip at the earliest arming against one 50 us later (project) | 0.5 % | 0.008 % | tt |
| Trip error calibrated at 0 C and 1.08 V, tripped at 70 C and 1.32 V, mean +-3 sigma of 10 samples (project) | +-8 % | -2.36 to +2.29 % | ff_hot |
| Trip error calibrated at 70 C and 1.32 V, tripped at 0 C and 1.08 V, mean +-3 sigma of 10 samples (project) | +-8 % | -4.72 to +3.44 % | tt |
| Model's code sweep over codes 4 to 31, binding at every corner (project) | +-4 % | -1.02 % | ss_hot |
| Model's threshold error over codes 1 to 3 (project) | +-8 % | -6.39 % | ff_hot |
| Whole-sensor trip at code 1 (project) | +-8 % | -6.18 % | ff_hot |
| Model against transistors at code 1 (project) | +-3 % | -0.23 % | ff_hot |
| Phase margin of the middle node's guard, codes 1, 8 and 31 (project) | 60 degrees | 64.3 degrees | ss_cold |
| Current into or out of VGND from the switch while sensing, codes 1, 8 and 31 (project) | +-30 nA | -24.6 nA | ff_hot |
| Unconstrained paths of the logic (project) | 0 | 0 | no corner |
| Logic's supply current in test mode at code 8, CLK running (project) | 0.3 uA | 0.059 uA | tt |
| Whole sensor's supply current in normal mode, CLK running (project) | 0.1 uA | 0.160 uA, out of reach | tt |
| Analog part's supply current in normal mode (project) | 300 nA | 952 nA, out of reach | ff_hot |
| Copy ratio error before trim at 32 uA, hemtrip_core alone, mean +-3 sigma of 10 samples | +-15 % | -3.1 to +3.6 % | ff_hot |

The logic's clock passes through the kit's clock gate, which is shut in normal mode, armed and sensing, so with CLK running the logic draws 0.059 uA of the 4.35 uA at code 8, nearly all leakage. In normal mode the whole sensor draws 0.160 uA at tt, against the project's 0.1 uA, and 2.28 uA at ff_hot (`make normal-current`, doc/records/normal_current.csv). Most of the analog part's share is gate tunnelling of the footer devices, which are on in normal mode. Both normal-mode rows carry out_of_reach with the records of three attempts (doc/records/attempts/) and stay open in signoff/pending. Four planted faults are caught: footer_width_per_finger by footer_drop (1062 mV), sense_edge_on_blank_rising by logic_bench (335 failed checks), dac_bit4_unit_short by the model's code sweep (-6.2 to -7.1 % at the four corners), and copy_source_strap by LVS of the core. The drift rows come from benches/drift.py, which searches the trim in a transient of its own rather than through the logic and is described in doc/corners.rst with the crossing runs and the blocks' mismatch.

Rows that are not met and block budgets that are missed are listed in `signoff/pending`, which CI prints.

## Model and logic

model/hemtrip_model.py computes the threshold at each code after calibration from the blocks' measured parameters: the sense mirror's ratio at each code's copy current, the DAC's trim steps and code-bit weights, the calibration source against 64 x IREF, the comparator's offset and hysteresis referred to the domain, and the leakage that calibration does not see. It runs the six-bit search as the logic does. The model testbench (benches/model.py) measures those parameters with block decks at each corner, runs one whole-sensor trip at code 8 through the logic, and prints the model's agreement, its worst error over codes 4 to 31 and over codes 1 to 3, and the comparator's noise. Since VCASN follows the code, the blocks deck takes the mirror at ten codes (1, 2, 3, 4, 6, 8, 12, 16, 24 and 31), each at its own code, and the model interpolates between them. At ff_hot a second command testbench (model_code1) runs a whole-sensor trip at code 1 on a ramp from 0.75 to 1.15 of 4 uA and compares it with the model. The model reads 0.50 to 0.55 % below the transistors at every corner, most of which is the transistor trip's lag on its ramp.

The logic testbench (benches/logic/) runs rtl/hemtrip_ctrl.sv in Icarus around a behavioural comparator built from the model's equations. It lands the search on every ideal code from 1 to 62 and at both rails, loads trims, asserts RST_N in every state, moves BLANK edges across a whole clock period in 50 ns steps, and pulses TEST low for less than a clock. Cases of the clock gate count the gated clock's edges in every state, and raise TEST, RST_N and TRIM_LOAD while it is stopped, and a copy of the logic with its gate held open must match the logic's flops and outputs at every clock edge, with 28094 checks in all. The reset test drives 512 instances of the RTL and of a Yosys netlist on the kit's cells through the input combinations and counts unknown outputs. flow/run.py takes the logic through the kit's stock OpenROAD flow at the slow and fast Liberty corners, and flow/logic_netlist.py writes the routed netlist with its extracted net capacitance as SPICE for idd.

## Trim and bias

The trim DAC scales the threshold unit by s(t) = 0.75 + t/128 as drawn, so the six-bit trim spans 0.75 to 1.242 of the unit in steps of 0.78 % of midscale. The plan's t/126 would have ended at 1.25. The law as drawn is kept, since calibration only needs a monotonic trim whose span covers the untrimmed error, and the untrimmed error stays within -8.7 to +9.7 % at mean +-3 sigma against the trim's -25 to +24 %.

VCASN comes from a replica of one sense unit under one copy cascode in the DAC, fed with 125 nA x max(CODE, 1) at the trimmed unit current from code-weighted units on a master line of their own, so the copy's drain follows V_SNS at the threshold of every code. At ff_hot the mirror then reads -5.7 % at code 1 and -0.2 % at code 31, where a replica held at the code-8 density read -12.4 % and +2.6 %. CODE 0 still biases the copy with one unit, so it flags any current. The replica draws 1.1 uA at code 8 with its master.

The reference diode's units, the calibration source and the DAC's trim base are built of one 0.5/2 um finger. The calibration source is 255 such fingers, a quarter of the gate of the former 1/4 um fingers, so VBP and every other line settle within 5 us of EN in calibration as well as in test mode, at every locked and crossing corner. A single finger carries 0.4 % more than the reference's stacked fingers, so the source has 255 fingers rather than 256.

While sensing, a guard (a PMOS-input amplifier with an NMOS follower, 0.86 pF of compensation) holds the footer's middle node within 7.4 mV of VGND, so the open footer's upper device has no V_DS and the lower device's leakage comes from VDD. The guard is on only while the footer is open and is released before the footer gates rise. The isolating switch is two 48/0.2 um devices, half the gate area of the former switch, whose gate tunnelling was then most of the current into VGND while sensing, and it opens only once the footer gate is high, so VGND can't rise when TEST or RST_N ends a measurement.

The testbenches model IREF as the chip's reference output, a cascoded NMOS sink of 500 nA (benches/reference_sink.spice) with 0.6 to 0.7 Gohm, which can't pull the pin below VSS.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VGND | inout | the domain's virtual ground |
| IREF | input | 500 nA sunk from the pin by the chip's reference |
| CLK | input | 1 MHz |
| RST_N | input | asynchronous assert, synchronous release, starts calibration |
| TEST, BLANK | input | asynchronous, from the tester |
| CODE[4:0] | input | threshold of 4 uA x CODE |
| TRIM_LOAD, TRIM_I[5:0] | input | load a stored trim instead of searching |
| PASS_FAIL | output | high when the domain draws more than the threshold, valid while SENSING is high |
| SENSING | output | high while the footer is open for a measurement |
| CAL_DONE | output | calibration finished |
| TRIM_O[5:0] | output | the trim register |

Sensing starts only at a BLANK falling edge that finds the logic armed, which takes synchronised TEST, CAL_DONE, sixteen clock cycles of bias settling and BLANK seen high. BLANK rising, TEST falling and RST_N falling close the footer through gates. A tester reads PASS_FAIL one decision time after BLANK falls, and only while SENSING is high.

## Drawn core

The sense mirror and the comparator are drawn together as the cell hemtrip_core, 174.8 um by 63.7 um. The script layout/hemtrip_core.py places the kit's PCells (library SG13_dev) in KLayout's batch mode and types out every strap, and `make layout` runs it to write build/gds/hemtrip_core.gds. layout/plot_core.py draws doc/hemtrip_core.png from that file.

![hemtrip_core](doc/hemtrip_core.png)

Each row of devices faces a channel of Metal2 tracks, one track a net. Sources, drains and gates leave their devices in Metal1 and drop a via onto their own net's track, and Metal3 columns join the tracks of one net in different channels. The sense mirror fills two rows, the 8/4 um lower devices of the self-cascode in one and the 16/2 um upper devices in the other. In each row M1 is two devices of 16 fingers either side of M2's single finger, with a dummy finger at each end, and the copy cascode sits at the end of the upper row. A finger is one unit, since extraction keeps every finger as a device and wide fingers keep the whole-sensor runs short. The comparator's input pair and its mirror load are each drawn A B B A from 0.5 um fingers between dummies. A substrate tie runs beside every NMOS row and an N-well tie beside the PMOS row.

LVS compares the layout with cells/hemtrip_core.spice, which includes the mirror's and the comparator's files with the dummies that the layout has. The blocks inside the core carry no wire estimates, and hemtrip_analog holds one estimate for each wire between the blocks. The Schmitt trigger's inner nodes SP and SN have only 4 to 5 fF of wiring, so each has a MOS gate capacitor of about 10 fF, in the layout and in the schematic, which keeps ngspice from stopping at the flip.

| Check of signoff/hemtrip_core.toml | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS, Magic and netgen | 37 devices and 9 ports match |
| Extracted wiring | 626 fF |
| Copy ratio error before trim at 32 uA into SNS, mean +-3 sigma of 10 samples at tt, ss_cold and ff_hot | -2.0 to +4.6 % against +-15 % |
| Planted fault copy_source_strap | caught by LVS |

The project's own script, scripts/layout_rules.py, holds the core to two of the kit's rules besides the kit's DRC deck that signoff runs. It measures the farthest distance from any part of an N+ area outside NWell to the nearest substrate tie (P+ active outside NWell), which LU.b limits to 20 um, and the space beside wide lines on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f and TM2.bR). It prints the worst tie distance and the violations of each rule with their first places, and fails on a violation and on a missing or unreadable GDS. On the core the worst tie distance is 17.0 um and no spacing rule is violated.

## Use

The project needs `signoff`, the sign-off command of this machine (`signoff help`), together with ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Yosys, OpenROAD with its stock flow under `$FLOW_HOME`, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. pytest, numpy, scipy, matplotlib and the klayout Python module come from PyPI into build/venv (requirements.txt).

Two commands do all set-up:

| Command | What it does |
|---|---|
| `make sensor` | builds the logic and the core's layout and runs the whole sensor from a supply ramp through calibration and the function sequence at tt, printing its figures |
| `make test` | builds everything (the logic's flow and its netlist on the kit's cells too), runs the project's pytest cases and the layout rule script, then `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, prints the processor time of all of it, and fails on any failure, SIGNOFF FAIL or ERROR, or on more than 90 processor minutes unless signoff/pending holds ci-run-time open |

Other targets are `make layout`, `make rules`, `make pytest`, `make flow` (the logic's OpenROAD flow with its figures) and `make logic` (the logic's testbench and reset test). Several run outside CI and keep their results in the project:

| Target | Runs | Results in |
|---|---|---|
| `make crossings` | each block's testbench at the crossings of the specification's ranges | doc/corners.rst |
| `make mismatch` | the blocks' mismatch at tt | doc/corners.rst |
| `make code-sweep` | the whole sensor's threshold at every code 1 to 31 at tt, against the model | doc/records/code_sweep.csv |
| `make model-mismatch` | the model's threshold error over 300 draws of its parameters | doc/records/model_mismatch.csv |
| `make datasheet-runs` | decision time against code, domain current and domain capacitance, VGND and supply current against code | doc/records/ |
| `make normal-current` | idd at ff_hot, the whole sensor's current in normal mode with the routed logic at transistor level, aimed at 1.5 uA | doc/records/normal_current.csv |
| `make datasheet-plots` | the datasheet's plots from doc/records | doc/*.png |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device, and the levels above (hemtrip_core, hemtrip_analog) |
| rtl/ | the control logic |
| model/ | the Python model of the threshold after calibration, and the scripts of its records |
| flow/ | the logic's OpenROAD configuration, constraints and script, the writer of its netlist on the kit's cells, and the writer of the armed state that idd starts from |
| layout/ | the core's drawing script and the script of its picture |
| benches/ | the ngspice testbenches, the whole-sensor fixture and stimulus they share, the reference sink, the scripts of the drift, model and logic testbenches, and the logic's SystemVerilog testbenches |
| signoff/ | the configurations, the locked limits, the pending list, and the configurations of the runs outside CI (crossings/, records/) |
| scripts/ | the scripts behind `make test` (every configuration, and the processor time of the whole), the layout rule script, and the datasheet's record and plot scripts |
| tests/ | pytest cases of the project's own scripts, and planted faults in tests/faults/, each a patch applied to a copy |
| doc/ | the datasheet and its plots, the design review, the design failures, corners and mismatch, and the records of the runs outside CI |

The technique follows the clocked-bypass sensor of "Design of a Built-In Current Sensor for IDDQ Testing" (section V) and the mirror-comparison sensor of "Design of an IDDQ Test Circuit for CMOS Circuits" (section 2), both in translation.
