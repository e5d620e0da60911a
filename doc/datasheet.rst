Hemtrip datasheet
=================

Hemtrip is a built-in quiescent-current (IDDQ) sensor for one power-gated
1.2 V logic domain, in IHP SG13G2 with sg13_lv MOS, for 1.08 to 1.32 V and
0 to 70 C. It sits in the domain's ground return. In normal mode a stacked
NMOS footer carries the domain to ground with at most 25 mV of drop at 10 mA.
In test mode the footer opens and the domain's quiescent current flows through
an isolating switch into a diode-connected NMOS. A 1:32 copy of it meets a
binary-weighted PMOS threshold of 4 uA x CODE at a high-impedance node, and a
current comparator with a Schmitt output raises PASS_FAIL when the copy wins.
A blanking input holds the footer on through input transitions, so switching
current never reaches the sense diode.

The mirror, the threshold DAC and the comparator carry ratio errors of several
percent, so the sensor calibrates after every reset. The footer carries the
domain, the isolating switch opens, a cascoded PMOS source pushes 64 x IREF
(32 uA) into the sense diode, and a six-bit successive-approximation search
trims the threshold unit until the comparator trips at code 8. What remains is
the calibration source's own error, one trim step and what differs between
calibration and sensing. While sensing, a guard holds the footer's middle
node at VGND's potential, so the open footer neither feeds nor draws the
domain's current, and the copy's cascode is biased from a replica that carries
the threshold's own current, so the copy's drain follows the sense diode's
voltage at every code.

::

        domain supply                          VDD
              |                                 |
           [I_DDQ]      IREF --> bias ---+--> calibration source, 64 x IREF --CAL_ON--+
              |                          |                                           |
   VGND ------+------ domain capacitance +--> trim DAC (6 bit) --> threshold DAC     |
    |    |                                                       (5 bit, PMOS)       |
    |   MF1 <-- FOOT_ON                                               |              |
    |    +--- MID, held at VGND by a guard while sensing               v              |
    |   MF2 <-- FOOT_ON                                  X, high impedance --> comparator --> PASS_FAIL
    |    |                                                             ^    (Schmitt)  |
    |   VSS                                         copy M2, 1:32, cascoded             |
    |                                                                  |              |
    +--- isolating switch (ISO_ON) --- SNS --- sense diode M1 ----------+--------------+

   control logic: synchronisers, arming, SAR, trim register
     inputs  CLK RST_N TEST BLANK CODE[4:0] TRIM_LOAD TRIM_I[5:0] and the comparator
     outputs CAL_DONE TRIM_O[5:0] SENSING and the blocks' controls

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, the sensor's own pins on the domain's rail
   * - VGND
     - inout
     - the domain's virtual ground
   * - IREF
     - input
     - 500 nA sunk from the pin by the chip's reference, which must have an
       output resistance of 1 Gohm or more and must not pull the pin below VSS
   * - CLK
     - input
     - 1 MHz
   * - RST_N
     - input
     - asynchronous assertion, synchronous release, starts calibration
   * - TEST, BLANK
     - input
     - asynchronous, from the tester
   * - CODE[4:0]
     - input
     - threshold of 4 uA x CODE, 4 to 124 uA (CODE 0 flags any current)
   * - TRIM_LOAD, TRIM_I[5:0]
     - input
     - load a stored trim instead of searching
   * - PASS_FAIL
     - output
     - high when the domain draws more than the threshold, valid while
       SENSING is high, one decision time after BLANK falls
   * - SENSING
     - output
     - high while the footer is open for a measurement
   * - CAL_DONE
     - output
     - calibration finished
   * - TRIM_O[5:0]
     - output
     - the trim register, for the tester's log

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 20 32 12 16 10 10

   * - Mode
     - Entered by
     - Footer
     - Isolating switch
     - Calibration source
     - Bias
   * - Calibration
     - RST_N released with TRIM_LOAD low
     - on
     - off
     - on
     - on
   * - Trim load
     - RST_N released with TRIM_LOAD high, left when TRIM_LOAD falls
     - on
     - off
     - on
     - on
   * - Normal
     - CAL_DONE high and TEST low
     - on
     - off
     - off
     - off
   * - Test, waiting
     - TEST high, not yet armed
     - on
     - on
     - off
     - on
   * - Test, armed
     - BLANK seen high, 16 clock cycles after synchronised TEST and CAL_DONE
     - on
     - on
     - off
     - on
   * - Test, sensing
     - BLANK falling while armed
     - off
     - on
     - off
     - on

BLANK rising, TEST falling and RST_N falling close the footer through gates
alone, without waiting for a clock edge. A TEST low shorter than one clock
period clears the arming at once, so the footer opens again only after a new
BLANK high and fall. A BLANK fall that finds the logic not yet armed starts
no measurement, and SENSING stays low to tell the tester so.

The flop that starts sensing is clocked by BLANK's fall and samples the armed
state, which rises at a rising edge of CLK. In the routed logic with the kit's
Liberty, the armed state reaches that flop 0.34 to 0.84 ns after the CLK edge
at the pin and BLANK's fall reaches its clock 0.15 to 0.34 ns after the pin
(fast and slow Liberty), and the flop needs 0.08 to 0.23 ns of setup and -0.03
to -0.07 ns of hold. A BLANK fall between 0.17 and 0.73 ns after the arming
edge of CLK may therefore be taken either way or leave the flop metastable for
a moment. The Liberty gives setup and hold but no resolution time constant, so
the window is all that the kit's data gives. The tester always gets one of two
answers, and SENSING shows which. Either SENSING rises and the footer opens,
and PASS_FAIL is read one decision time later, or SENSING stays low and the
footer stays on, and BLANK must rise and fall again. A metastable flop holds
SENSING and the footer gates between the two only until it resolves, which is
long before any decision time. A tester that moves BLANK on CLK's falling edge
never meets the window.

Test sequence
-------------

1. Release RST_N with TRIM_LOAD low. CAL_DONE rises 55 clock cycles later,
   with the trim on TRIM_O.
2. Raise TEST, with BLANK high while the domain's inputs switch.
3. After 18 clock cycles (two of synchronisation and sixteen of bias settling)
   the logic arms on BLANK high.
4. Stop the domain's inputs and lower BLANK. SENSING rises and the footer
   opens.
5. Read PASS_FAIL one decision time after BLANK fell, while SENSING is high.
6. Raise BLANK before the domain's inputs switch again. The footer closes at
   once, and each later BLANK fall starts a new measurement at any CODE.

The decision time is mostly the domain capacitance charging to the sense
diode's voltage, so it grows with the capacitance and falls with the domain
current. The figures below come from the func testbench on the schematic with
the extracted core and the domain current at 1.5 times the threshold, run through
the decks of ``make datasheet-runs`` (doc/records/decision_time.csv).

.. list-table:: Decision time in us at 1.5 times the threshold
   :header-rows: 1

   * - Domain capacitance
     - Corner
     - CODE 1 (6 uA)
     - CODE 8 (48 uA)
     - CODE 31 (186 uA)
   * - 200 pF
     - tt
     - 7.80
     - 1.81
     - 1.08
   * - 200 pF
     - ss_cold
     - 9.70
     - 2.01
     - 1.11
   * - 500 pF
     - tt
     - 17.2
     - 3.63
     - 1.75
   * - 500 pF
     - ss_cold
     - 21.9
     - 4.13
     - 1.87
   * - 1 nF
     - tt
     - over 30
     - 6.57
     - 2.85
   * - 1 nF
     - ss_cold
     - over 30
     - 7.59
     - 3.08

The specification's limit of 5 us holds at code 8 with 200 pF. With 1 nF it
takes 6.6 to 7.6 us, and at code 1 the func testbench's window of 30 us is too
short for a decision, so a tester should wait about C x 0.4 V / I_DDQ plus
1 us. At code 8 and 200 pF the current_sweep testbench gives 2.30 us at 40 uA
falling to 0.65 us at 186 uA at tt (doc/records/current_sweep.csv).

.. image:: decision_time.png

Calibration and trim load
-------------------------

The trim t scales the threshold unit by s(t) = 0.75 + t/128 as drawn, so the
six-bit trim spans 0.75 to 1.242 of the unit in steps of 0.78 % of midscale
(t = 32, s = 1). Calibration needs 55 clock cycles: 6 of settling, then 8 a
bit, with the comparator sampled on the last.

The ideal code is the last trim at which the settled comparator reports the
calibration current above the threshold, as a tester finds it in trim load.
The cal testbench loads each trim around the searched one and reads the
comparator 15.5 us later. The trim nearest 64 x IREF can lie one step higher,
since the search keeps the last trim that the copy wins and the calibration
source has its own error. The trip threshold error after calibration includes
both.

The search reads the comparator six clock cycles after each trim change, since
two of a bit's eight cycles pass through the comparator's synchroniser. In that
time a copy that wins or loses by a fraction of a step does not carry X across
the comparator's reference, so the search lands on the ideal code or one step
from it.

A tester that stores the trim can load it instead. With TRIM_LOAD high when
RST_N is released, the trim register takes TRIM_I on every clock, and the
sensor stays in the calibration configuration (code 8, calibration source on)
until TRIM_LOAD falls, so PASS_FAIL shows the comparator at any trim. TRIM_I
has no synchroniser and must not change near a rising clock edge.

Electrical characteristics
--------------------------

The figures are the worst of the CI run (``make test``) over the corners that
each row names: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V,
70 C) and ff_hot (1.32 V, 70 C). "Extracted core" means that the sense mirror
and the comparator are simulated from their extracted layout and the other
blocks from their schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 34 10 14 12 8 22

   * - Row
     - Limit
     - Worst
     - Corner
     - Testbench
     - Simulated as
   * - Trip threshold error at code 8 after calibration, mean +-3 sigma of 10 samples
     - +-8 %
     - -2.15 to +1.66 %
     - ss_hot
     - trip
     - schematic, extracted core
   * - Trip threshold error at code 8 with the trim at midscale, mean +-3 sigma (reported)
     - none
     - -8.96 to +11.34 %
     - ff_hot, ss_cold
     - trip
     - schematic, extracted core
   * - Footer drop in normal mode at 10 mA
     - 25 mV
     - 19.1 mV
     - ss_hot
     - footer
     - schematic
   * - Virtual-ground rise in test mode at 48 uA, code 8
     - 0.5 V
     - 0.298 V
     - ss_cold
     - vgnd
     - schematic, extracted core
   * - Decision time from blanking release at 48 uA, code 8
     - 5 us
     - 2.01 us
     - ss_cold
     - func
     - schematic, extracted core
   * - Clock cycles from reset release to CAL_DONE
     - 64
     - 55
     - every corner
     - cal
     - schematic, extracted core, logic in Icarus
   * - Calibrated code against the ideal code (the last trim that the copy wins at the settled comparator)
     - 1 step
     - 1 step
     - ss_hot
     - cal
     - schematic, extracted core
   * - Supply current in test mode at code 8, with the logic
     - 6 uA
     - 4.35 uA
     - tt
     - idd
     - schematic, extracted core, routed logic at transistor level
   * - Opened-footer leakage with VGND at VDD (stretch)
     - 300 nA
     - 10.8 nA
     - ff_hot
     - leak
     - schematic
   * - Threshold error after calibration over codes 4 to 31 (stretch)
     - +-4 %
     - -1.02 to +0.10 %
     - ss_hot, ss_cold
     - model
     - model
   * - Comparator input noise referred to the domain current, estimate from .noise (stretch)
     - none
     - 35.4 nA rms
     - ss_cold
     - model
     - schematic, extracted core
   * - Model against transistors at code 8
     - +-3 %
     - -1.29 %
     - ss_hot
     - model
     - model and schematic
   * - Failed checks of the logic testbench
     - 0
     - 0
     - no corner
     - logic
     - RTL in Icarus
   * - Outputs unknown after reset
     - 0
     - 0
     - no corner
     - logic
     - RTL and gate-level netlist in Icarus
   * - Routing and design-rule violations of the logic's flow
     - 0
     - 0
     - slow and fast Liberty
     - flow
     - routed logic
   * - Worst setup slack with 5 % derate
     - 0 ns or more
     - 18.7 ns
     - slow Liberty
     - flow
     - routed logic
   * - Worst hold slack with 5 % derate
     - 0 ns or more
     - 0.115 ns
     - fast Liberty
     - flow
     - routed logic

The project holds rows of its own as well. These are met in the same run: the
arming cases (0 failed checks), CODE 0 flagging 1 uA (0 failed checks),
VGND's rise at the TEST and RST_N edges while sensing (0.68 mV against
50 mV), the trip at the earliest arming against one 50 us later (0.008 %),
the trim drift between the ends of the range (-2.36 to +2.29 % calibrated cold
and tripped hot, -4.72 to +3.44 % the other way, mean +-3 sigma of 10
samples), the logic's unconstrained paths (0), the model's code sweep over
codes 4 to 31 as a binding row at every corner (-1.02 %, ss_hot), the model's
error over codes 1 to 3 (-6.39 % against 8 %, ff_hot), a whole-sensor trip at
code 1 (-6.18 %, ff_hot) and the model's agreement with it (-0.23 %), the
guard's phase margin (64.3 degrees, ss_cold), the current into or out of VGND
from the switch while sensing at codes 1, 8 and 31 (-24.6 nA against 30 nA,
ff_hot), and the logic's supply current in test mode at code 8 (0.059 uA
against 0.3 uA, tt). Two are missed and out of reach after three recorded
attempts: the whole sensor's current in normal mode (0.160 uA against 0.1 uA,
tt) and the analog part's (952 nA against 300 nA, ff_hot). The drawn core
alone holds its copy within -3.1 to +3.6 % of 1/32 before trim (mean +-3 sigma
of 10 samples, extracted).

Supply current
--------------

The sensor draws its bias, the DAC, the comparator and the footer's leakage
from VDD. The control logic's clock passes through the kit's clock gate, which
is shut in normal mode, armed and sensing, so that with CLK running the logic
draws little more than its leakage. The idd testbench runs the routed netlist
of the logic with its extracted wiring at transistor level, started in the
armed state, and measures each state over four clock periods.

.. list-table:: Supply current in uA with CLK running (idd, schematic with the extracted core and the routed logic)
   :header-rows: 1

   * - Mode
     - Analog part, tt
     - Logic, tt
     - Whole, tt
     - Whole, ff_hot
   * - Test mode, code 8, PASS_FAIL low
     - 3.95
     - 0.059
     - 4.01
     - 6.08
   * - Test mode, code 8, PASS_FAIL high
     - 4.29
     - 0.059
     - 4.35
     - 6.46
   * - Normal mode
     - 0.102
     - 0.058
     - 0.160
     - 2.28

The tt column is from the CI run that the README names. The ff_hot column is
from ``make normal-current`` (doc/records/normal_current.csv), where the logic
draws 1.32 uA of leakage in normal mode and the analog part 0.96 uA. In test
mode the code-following replica draws 1.1 uA at code 8 with its master, and
the guard 0.26 uA at tt, which at ff_hot grows to 0.9 uA as it carries the
lower footer device's leakage. In normal mode most of the analog part's
current is gate tunnelling of the two footer devices, which are on: 85 nA at
tt and 808 nA at ff_hot in the leak testbench. The whole sensor's normal-mode
current misses the project's row of 0.1 uA at tt, and at ff_hot the 1.5 uA
aimed at. Both normal-mode rows are out of reach after three recorded
attempts (signoff/pending).

The DAC delivers its whole threshold only while the copy takes it, so the
supply grows with CODE mostly while PASS_FAIL is high. The supply_sweep
testbench holds the domain at half and then 1.5 times the threshold at each
code (tt, the supply_sweep run of ``make datasheet-runs``). It runs the logic in Icarus, so its figures
leave out the logic's current, which does not depend on CODE. At codes 1 to 4
the comparator decides within the 10 us window at 1.5 times the threshold, so
the PASS_FAIL high figure there mixes both states. The replica follows the
code as well, so the supply rises with CODE in both states.

.. list-table:: Supply current in uA at tt, logic excluded
   :header-rows: 1

   * - CODE
     - PASS_FAIL low
     - PASS_FAIL high
   * - 1
     - 3.61
     - 3.77
   * - 8
     - 3.97
     - 4.29
   * - 16
     - 5.48
     - 6.30
   * - 31
     - 8.32
     - 10.08

With the logic, code 8 draws 4.35 uA at most (the specification's row), and
code 31 with PASS_FAIL high about 10.1 uA.

.. image:: supply_current.png

VGND while sensing
------------------

While sensing, VGND sits at the sense diode's voltage plus the isolating
switch's drop. The current_sweep testbench ramps the domain current from 0 to
200 uA at 0.5 uA/us at code 8 (schematic with the extracted core,
the decks of ``make datasheet-runs``).

.. list-table:: VGND in V while sensing
   :header-rows: 1

   * - Domain current
     - tt
     - ss_cold
     - ff_hot
   * - 10 uA
     - 0.173
     - 0.231
     - 0.106
   * - 50 uA
     - 0.247
     - 0.300
     - 0.186
   * - 100 uA
     - 0.290
     - 0.342
     - 0.234
   * - 200 uA
     - 0.347
     - 0.401
     - 0.296

The domain's own logic must tolerate this rise of its ground while it is
quiescent. This record and the decision-time record above were made before
the isolating switch was halved, which adds up to 5 mV at 186 uA (22.4 mV of
drop at ss_cold against 17.2 mV), and were not run again. The vgnd row of the
CI run gives 0.298 V at 48 uA at ss_cold, as before.

.. image:: vgnd.png

Threshold against code and mismatch
-----------------------------------

The records of this section were made before the middle node's guard and
the code-following replica, and ``make code-sweep`` and ``make
model-mismatch`` were not run again since. The model's CI run now gives
-1.02 to +0.10 % over codes 4 to 31 and down to -6.39 % over codes 1 to 3
at the four corners, and a whole-sensor trip at code 1 at ff_hot reads
-6.18 %.

The threshold after calibration was run at every code on the whole sensor at
tt, with the logic calibrating in every run (``make code-sweep``,
doc/records/code_sweep.csv), and the model was fed the parameters of the same
corner's block testbenches. Over codes 4 to 31 the transistors' error runs
from -1.11 to +1.64 %, and the model reads 0.34 to 0.55 % below them at every
code. The mirror's ratio moves with its current, so the error grows at the
lowest codes (-3.1 % at code 1) and rises towards code 31.

.. image:: threshold_code.png

The model was also run over 300 draws of its parameters, with the spreads of
20 mismatch samples of the blocks at tt (``make model-mismatch``,
doc/records/model_mismatch.csv). The mean +-3 sigma stays within -4.54 % at
code 4 and +4.12 % at codes 30 and 31, and 2 of the 300 draws leave +-4 %
somewhere in the range.

.. image:: threshold_mismatch.png

The comparator's input noise referred to the domain current is 28.5 nA rms
at tt to 35.4 nA rms at ss_cold over the four corners of the CI run (model
testbench). It is an estimate from .noise at the comparator's input at the
trip point, integrated from 1 Hz to 1 GHz, where flicker noise below 10 kHz
sets most of it. Against the 32 uA threshold of code 8 it is 0.09 to 0.11 %.

Layout
------

The sense mirror and the comparator (hemtrip_core) are drawn together from
the kit's PCells, 174.8 um by 63.7 um, and every whole-sensor figure above
uses its extracted netlist. The other blocks are simulated from their
schematics with estimated wire loads.

.. image:: hemtrip_core.png

Rows not met
------------

Every binding row of the specification is met. These are not:

- In normal mode the whole sensor draws 0.160 uA at tt with CLK running
  against the project's 0.1 uA, and the analog part 0.95 uA at ff_hot
  against 0.3 uA. Most of the analog part's share is gate tunnelling of the
  footer devices, which are on in normal mode. Both rows are out of reach
  after three recorded attempts, since a gate held below VDD costs the
  footer drop's margin and the guard needs the stack.
- The copy's output resistance is 97.8 Mohm at the crossing ff_low_hot
  against the block's 100 Mohm budget.
- The sensor draws 4.35 uA in test mode at code 8 at tt against the goal of
  3.5 uA. The specification's row of 6 uA is met.
- At code 31 with PASS_FAIL high the sensor draws about 10.1 uA. The
  specification's supply row is at code 8 only.

signoff/pending lists each of them.
