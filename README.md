# Hemtrip

Hemtrip is a built-in quiescent-current (IDDQ) sensor for one power-gated 1.2 V logic domain of a power-management chip, in IHP SG13G2 with sg13_lv MOS, from 1.08 to 1.32 V and 0 to 70 C. It sits in the domain's ground return. In normal mode a stacked NMOS footer carries the domain to ground. In test mode the footer opens, the domain's quiescent current flows through an isolating switch into a diode-connected NMOS, and a 1:32 copy of it meets a binary-weighted PMOS threshold at a high-impedance node. PASS_FAIL goes high when the domain draws more than 4 uA x CODE. A blanking input holds the footer on through input transitions, so switching current never reaches the sense diode.

The mirror, the threshold DAC and the comparator carry ratio errors of several percent, so the sensor calibrates after every reset. With the footer carrying the domain and the isolating switch open, a cascoded PMOS source pushes 64 x IREF (32 uA) into the sense diode, the code is forced to 8, and a six-bit successive-approximation search in the control logic trims the threshold unit until the comparator trips.

```
   domain supply                        VDD
        |                                |
     [I_DDQ]          IREF --> bias --> calibration source, 64 x IREF --CAL_ON--+
        |                       |  \                                            |
  VGND -+- 200 pF               |   +-> trim DAC (6 bit) -> threshold DAC (5 bit)
        |                       |                             | cascoded PMOS   |
FOOT_ON-|MF1                    |                             v                 |
        +-- MID (to VDD while sensing)                   X, high impedance --> comparator --> PASS_FAIL
FOOT_ON-|MF2                    |                             ^      Schmitt    |
        |       ISO_ON          |  sense diode M1   copy M2 --+ 1:32, cascoded  |
  VSS --+--/isolating switch/-- SNS --------------------------------------------+

  control logic (SystemVerilog): synchronisers, arming, SAR, trim register
     <-- CLK RST_N TEST BLANK CODE[4:0] TRIM_LOAD TRIM_I[5:0]
     --> CAL_DONE TRIM_O[5:0] SENSING
```

## Results

Every figure below is from `signoff run signoff/hemtrip.toml` on the schematic (no layout is drawn yet), with the control logic co-simulated in Icarus and the kit's buffers at transistor level between it and the analog blocks. The logic draws no current in these runs.

RESULTS_TABLE

Rows that are not met, and every part of the specification that is not built yet, are listed in `signoff/pending`, which CI prints.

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

Sensing starts only at a BLANK falling edge that finds the logic armed, which takes synchronised TEST, CAL_DONE, eight clock cycles of bias settling and BLANK seen high. BLANK rising, TEST falling and RST_N falling close the footer through gates. A tester reads PASS_FAIL one decision time after BLANK falls, and only while SENSING is high.

## Use

The project needs `signoff`, the sign-off command of this machine (`signoff help`), together with ngspice 45 with its Icarus co-simulation library, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Two commands do all set-up:

| Command | What it does |
|---|---|
| `make sensor` | builds the logic and runs the whole sensor from a supply ramp through calibration and the function sequence at tt, printing its figures |
| `make test` | builds everything and runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device, and the levels above (hemtrip_core, hemtrip_analog) |
| rtl/ | the control logic |
| benches/ | the ngspice testbenches and the whole-sensor fixture they share |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/faults/ | planted faults, each a patch applied to a copy |
| doc/ | the design review and the design failures |

The technique follows the clocked-bypass sensor of "Design of a Built-In Current Sensor for IDDQ Testing" (section V) and the mirror-comparison sensor of "Design of an IDDQ Test Circuit for CMOS Circuits" (section 2), both in translation.
