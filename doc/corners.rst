Corners and mismatch
====================

CI runs the whole sensor at the four locked corners (tt, ss_cold, ss_hot and
ff_hot) with ten mismatch samples where matching matters. This page keeps what
runs outside CI: each block's shortest testbench at the crossings of the
specification's ranges, the blocks' own mismatch at tt, and the work behind the
trim drift rows. The runs use signoff/crossings/hemtrip_crossings.toml through
``make crossings`` and ``make mismatch``. Every block is simulated from its
schematic with estimated wire loads, except hemtrip_core, which is simulated
from its extracted layout.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ss_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ff_low_hot
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ff_cold
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - sf_cold, fs_cold
     - sf, fs
     - 1.08 V
     - 0 C
     - typical
   * - sf_hot, fs_hot
     - sf, fs
     - 1.32 V
     - 70 C
     - typical
   * - ss_bcs
     - ss
     - 1.08 V
     - 70 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

Every block kept working at every crossing, and no ngspice run failed. The
table gives the worst figure over the nine crossings and where it fell.

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 16 18 10

   * - Block
     - Testbench
     - Figure
     - Limit or budget
     - Worst
     - Result
   * - hemtrip_switch
     - footer
     - drop at 10 mA in normal mode
     - 25 mV
     - 19.1 mV, ss_bcs
     - met
   * - hemtrip_switch
     - footer
     - footer gate on and off after FOOT_ON
     - 50 ns, 100 ns
     - 4.6 ns, 2.5 ns, ss_bcs
     - met
   * - hemtrip_switch
     - leak
     - current into or out of VGND while sensing, V_SNS of codes 1, 8 and 31
     - 30 nA
     - -24.6 nA, ff_wcs
     - met
   * - hemtrip_switch
     - leak
     - the same with VGND at VDD
     - 300 nA
     - 10.8 nA, ff_wcs
     - met
   * - hemtrip_switch
     - leak
     - isolating switch off-leakage
     - 30 nA
     - 0.008 nA, ff_low_hot
     - met
   * - hemtrip_switch
     - leak
     - switch supply while sensing at code 8, MF2's leakage through the guard
     - 0.6 uA at tt
     - 0.91 uA, ff_wcs
     - reported
   * - hemtrip_switch
     - guard
     - guard's phase margin, codes 1, 8 and 31
     - 60 degrees
     - 62.4 degrees, sf_cold
     - met
   * - hemtrip_switch
     - guard
     - MF1's V_DS left by the guard
     - none
     - 7.3 mV, ss_bcs
     - reported
   * - hemtrip_switch
     - edge
     - VGND's rise when FOOT_ON rises and ISO_ON falls together, 186 uA
     - 50 mV
     - 0.75 mV, sf_cold
     - met
   * - hemtrip_analog
     - leak
     - supply current in normal mode
     - 300 nA at ff_hot
     - 952 nA, ff_wcs
     - missed, out of reach
   * - hemtrip_bias
     - bias
     - supply current
     - 1.2 uA
     - 0.918 uA, fs_hot
     - met
   * - hemtrip_bias
     - bias
     - slowest line settled after EN, test mode, VCASN at code 1
     - 5 us
     - 2.93 us, fs_hot
     - met
   * - hemtrip_bias
     - bias
     - slowest line settled after EN, calibration
     - 5 us
     - 4.27 us, fs_hot
     - met
   * - hemtrip_calsrc
     - calsrc
     - current against 64 x IREF
     - +-1 %
     - -0.54 %, ff_low_hot
     - met
   * - hemtrip_calsrc
     - calsrc
     - off-leakage into SNS
     - 5 nA
     - 0.26 nA, ff_wcs
     - met
   * - hemtrip_core (mirror)
     - copy_output
     - copy output resistance at 1 uA, X at the comparator's trip
     - 100 Mohm
     - 97.8 Mohm, ff_low_hot
     - missed, pending
   * - hemtrip_core (mirror)
     - copy_output
     - VCASN's dip and recovery under a 0.44 V step of X
     - none
     - 12.3 mV, 0.079 us, ff_wcs
     - reported
   * - hemtrip_dac
     - dac
     - trim steps
     - 0.5 to 1.5 LSB
     - 0.99 to 1.06 LSB
     - met
   * - hemtrip_dac
     - dac
     - trim span s(63)/s(0)
     - 1.656 as drawn
     - 1.585 to 1.661
     - reported
   * - hemtrip_dac
     - dac
     - settling of a 16-LSB trim step to half a step
     - 2 us
     - 1.20 us, ff_wcs
     - met
   * - hemtrip_core (comparator)
     - comparator
     - gap between up and down trips, which bounds the hysteresis
     - 0.2 % of the copy
     - 0.145 %, ff_cold
     - met
   * - hemtrip_core (comparator)
     - comparator
     - delay for a step from 16 to 48 uA
     - 0.5 us
     - 0.479 us, sf_hot
     - met
   * - hemtrip_core (comparator)
     - comparator
     - supply current
     - 1.2 uA
     - 0.62 uA, ff_cold
     - met
   * - all but the switch
     - ratios
     - mirror error at the thresholds of codes 1 and 31
     - none
     - -6.9 % and -0.19 %, ff_wcs
     - reported
   * - all but the switch
     - ratios
     - code-8 threshold unit against the copy, before trim
     - none
     - 0.989 to 1.010
     - reported

Every figure above is from the block testbenches of ``make crossings`` on the final circuits, with
the extracted core. The guard draws MF2's leakage from VDD while sensing, 0.9
uA at the fast hot crossings, which adds to the supply current in test mode
there, and the supply row is judged at tt. The copy's drain now follows V_SNS
at every code, so at ff_low_hot the copy unit has only 0.17 V of drain
voltage at 1 uA, which costs the output resistance its last 2 Mohm of
margin. At code 1 the mirror still reads 6.9 % high at ff_wcs, since the
diode-connected replica cascode has less drain voltage than the copy's
(doc/failures.rst).

Trip at the cold skewed crossings
---------------------------------

At sf, 1.08 V and 0 C, one mismatch sample of trip once stopped with
'timestep too small' at the comparator's flip. ``make crossings`` runs trip
with ten samples of seed 7 at sf_cold and fs_cold, with the extracted core and
the trip testbench's reltol of 5e-4. All 20 samples ran through on the final
circuits.

.. list-table:: Trip threshold error in %, trimmed and at midscale trim
   :header-rows: 1

   * - Sample
     - sf_cold, trimmed
     - sf_cold, midscale
     - fs_cold, trimmed
     - fs_cold, midscale
   * - 1
     - +0.79
     - +4.16
     - -0.30
     - +5.69
   * - 2
     - +0.53
     - -7.26
     - +1.71
     - -5.84
   * - 3
     - +0.69
     - +4.93
     - -0.04
     - +6.83
   * - 4
     - -1.51
     - -3.39
     - -1.20
     - -1.67
   * - 5
     - +0.84
     - -3.83
     - +0.59
     - -2.14
   * - 6
     - -0.47
     - +10.17
     - +0.72
     - +12.01
   * - 7
     - +1.50
     - +3.34
     - +1.56
     - +5.17
   * - 8
     - -1.15
     - -1.58
     - -0.25
     - +0.06
   * - 9
     - -0.76
     - -5.28
     - -1.01
     - -3.56
   * - 10
     - +0.71
     - -2.70
     - +1.00
     - -0.94

The trimmed errors lie within -1.51 to +1.71 %. Before the bias was made to
settle within 5 us, whose calibration source has a quarter of the gate area,
the same samples lay within -0.80 to +0.85 %.

Block mismatch
--------------

Twelve fixed-seed samples at tt, from ``make mismatch``.

.. list-table::
   :header-rows: 1
   :widths: 16 34 20 18 12

   * - Block
     - Figure
     - Mean, sigma
     - Budget
     - Result
   * - hemtrip_calsrc
     - current against 64 x IREF
     - +0.15 %, 0.60 %
     - +-2 % at 3 sigma
     - met, -1.64 to +1.94 %
   * - hemtrip_dac
     - smallest and largest trim step
     - 0.86 and 1.17 LSB, 0.09 and 0.08 LSB
     - 0.5 to 1.5 LSB
     - met, 0.59 to 1.41 LSB at 3 sigma
   * - hemtrip_dac
     - unit at midscale
     - 126.4 nA, 4.7 nA
     - none
     - reported
   * - hemtrip_dac
     - code bits 1, 8 and 16 alone against a unit from code 31
     - +0.37, -0.07 and -0.01 %, 1.46, 0.57 and 0.20 %
     - none
     - reported
   * - hemtrip_bias
     - unit current from VBP (a 1/4 um unit)
     - 121.4 nA, 0.42 %
     - none
     - reported
   * - hemtrip_bias
     - unit current from VBN
     - 142.8 nA, 5.0 %
     - none
     - reported
   * - hemtrip_bias
     - VCASP and VCASN at code 8
     - 0.438 V, 12.5 mV and 0.269 V, 4.3 mV
     - none
     - reported
   * - hemtrip_bias
     - supply current
     - 0.904 uA, 1.7 %
     - 1.2 uA
     - met

The reference's four composite units and the calibration source's 255 fingers
of 0.5/2 um set the calibration source's mismatch. Its spread is wider than the
-1.62 to +1.31 % of the former source of 256 fingers of 1/4 um, whose gate
made the bias settle in up to 9.6 us in calibration, and still within the
budget. The code-8 bit error cancels in calibration, since calibration and the
row both use code 8. The other bits' errors reach the threshold at other codes
and belong to the model's code sweep.

Trim drift
----------

A trim found at one end of the temperature range is used at the other. The
ratio testbench splits the code-8 threshold into the calibration source against
64 x IREF, the mirror's copy against 1/32 of its input, and the DAC's code-8
current against 1 uA, at 0 C and 70 C. With the first cut's bias block, whose
VCASN came from a long diode of its own, the mirror moved as follows (runs of ratios with
``--at temp=0,70``, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mirror at 0 C
     - Mirror at 70 C
     - Threshold ratio, 0 to 70 C
   * - tt
     - 1.0276
     - 1.0470
     - -2.3 %
   * - ss_cold
     - 1.0269
     - 1.0462
     - -2.4 %
   * - ff_low_hot
     - 1.0275
     - 1.0515
     - -2.4 %

The calibration source moved by 0.1 % and the DAC by -0.2 to -0.5 %, so the
mirror carried the drift. Its copy's drain sat 0.1 to 0.4 V above V_SNS, and a
self-cascode unit in weak inversion still gains with drain voltage, more so when
warm. VCASN now comes from a replica of the copy's cascode over an eighth of a
sense unit, both at the current density of the code-8 trip, which puts the
copy's drain at V_SNS there. The runs below are of the final blocks, after the
DAC's tenth-unit correction was removed as well (doc/failures.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mirror at 0 C
     - Mirror at 70 C
     - Threshold ratio, 0 to 70 C
   * - tt
     - 1.0099
     - 1.0117
     - +0.09 %
   * - ss_cold
     - 1.0113
     - 1.0124
     - +0.17 %
   * - ff_low_hot
     - 1.0084
     - 1.0152
     - -0.17 %
   * - sf_hot
     - 1.0107
     - 1.0119
     - +0.23 %
   * - fs_cold
     - 1.0092
     - 1.0125
     - -0.12 %

The narrow replica leaves the mirror about 1 % high, which the trim takes out.
The threshold before trim now moves by at most 0.23 % over the range at these
corners, against 2.4 % before.

The drift testbench (benches/drift.py with benches/drift.sp) holds the rows
drift_cold_to_hot and drift_hot_to_cold. On one mismatch sample, one ngspice
session searches the trim at 0 C and 1.08 V and measures the code-8 threshold
with that trim at 70 C and 1.32 V, then does the reverse, so both directions
see the same mismatch. The search is one transient that sets a bit every 8 us,
as the logic does, and the threshold is where the comparator rises in a DC
sweep of the domain current over +-10 % of 32 uA in steps of 0.1 %. A sweep
carries no ramp's lag, and each operating point costs about 2 s of processor
time, which the first cut spent on every one of its 23 decisions. In the CI
run the threshold error at mean +-3 sigma of 10 samples was -3.45 to +2.27 %
calibrated cold and tripped hot, and -3.89 to +2.04 % the other way, against
+-8 %. Both include the calibration source's mismatch and the last trim step,
as threshold_error does.

Cost of the runs
----------------

CI keeps the processor time of ``make test`` within 90 minutes, so that a
machine with two cores ends within CI's two hours, and no run may take more
than 10 minutes. The whole-sensor testbenches were made cheaper without
changing what a row measures. An XSPICE oscillator clocks the logic in quiet
windows, where no output of the logic changes. The testbenches with the logic
in Icarus run at a relative tolerance of 1e-3, except func and settle
(doc/failures.rst). The drift testbench searches the trim in one transient
and takes each threshold from a DC sweep of the domain current, the cal
testbench scans five trim codes around the searched one in a second run, and
idd starts the routed logic in its armed state.

.. list-table:: Processor time of one run at tt, before and after, on this machine
   :header-rows: 1

   * - Testbench
     - Before
     - After
   * - trip, one sample
     - 119 s
     - 47 s
   * - drift, one sample
     - 100 s
     - 25 s
   * - cal
     - 281 s
     - 75 s
   * - model
     - 234 s
     - 112 s
   * - vgnd
     - 72 s
     - 25 s
   * - idd
     - 948 s
     - 378 s

The trip time before is from one core with nothing else running, and the other
times before were taken with other runs on the machine, so they read high by up
to a factor of two. In the CI run that the README names, ``make test`` took
84.8 processor minutes (87.2 and 83.2 in the two runs before it, with the same
figures)
against about 180 before, and the wall times of each testbench's runs, each on
a core of its own, summed to about 30 minutes for trip, 10 for drift, 9 for
func, 7 for model, 6 for idd, 5 for cal, 4 for settle and 2 for vgnd. func runs
at a reltol of 5e-4 and settle at 1e-4 (doc/failures.rst).

.. list-table:: Figures before and after, same sample and corner (tt)
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - trip, threshold error at code 8, nominal
     - -0.1283 %
     - -0.1270 %
   * - trip, untrimmed error, nominal
     - +1.016 %
     - +1.017 %
   * - drift, threshold error cold to hot and hot to cold, nominal
     - +0.28 % and -0.93 %
     - +0.25 % and -0.95 %
   * - cal, cycles, searched and ideal code
     - 55, 31 and 31
     - 55, 31 and 31
   * - vgnd, VGND while sensing and at 186 uA
     - 0.24463 V and 0.34012 V
     - 0.24463 V and 0.34012 V
   * - model, agreement at code 8
     - -0.5525 %
     - -0.5469 %
   * - model, code sweep and comparator noise
     - -1.5997 % and 28.44 nA
     - -1.5927 % and 28.14 nA
   * - settle, shift of the trip
     - 0.0005 %
     - 0.015 %

Each figure moved by far less than its row's resolution: the trim step is
0.78 % and the trip rows judge mean +-3 sigma against +-8 %. settle's shift
grew to 0.015 % once settle had quiet windows and the clock its 2 ns edges
again, which was not traced further, and stays far inside its 0.5 %. The drift
thresholds come from a sweep in steps of 0.1 % of 32 uA against the halving
search's 0.02 %, which accounts for their shift. idd now starts
from a different state and integrates otherwise, and doc/failures.rst compares
its figures between the two methods of integration.
