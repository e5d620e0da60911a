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
     - 5.4 ns, 2.5 ns, ss_bcs
     - met
   * - hemtrip_switch
     - leak
     - current drawn from VGND by the open footer, VGND at V_SNS
     - 30 nA
     - 19.3 nA, ff_wcs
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
     - 0.01 nA, ff_low_hot
     - met
   * - hemtrip_switch
     - leak
     - MF2 leakage from VDD while sensing
     - 0.6 uA at tt
     - 2.1 uA, ff_wcs
     - reported
   * - hemtrip_analog
     - leak
     - supply current in normal mode
     - 300 nA at ff_hot
     - 949 nA, ff_wcs
     - missed
   * - hemtrip_bias
     - bias
     - supply current
     - 1.2 uA
     - 1.067 uA, ff_cold
     - met
   * - hemtrip_bias
     - bias
     - slowest line settled after EN, test mode
     - 5 us
     - 3.04 us, fs_hot
     - met
   * - hemtrip_bias
     - bias
     - slowest line settled after EN, calibration
     - 5 us
     - 9.6 us, sf_cold
     - missed, pending
   * - hemtrip_calsrc
     - calsrc
     - current against 64 x IREF
     - +-1 %
     - -0.48 %, ff_low_hot
     - met
   * - hemtrip_calsrc
     - calsrc
     - mirror against the reference it sees
     - +-1 %
     - -0.40 %, ss_bcs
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
     - 141 Mohm, ss_bcs
     - met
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
     - 1.643 to 1.652
     - met
   * - hemtrip_core (comparator)
     - comparator
     - gap between up and down trips, which bounds the hysteresis
     - 0.2 % of the copy
     - 0.141 %, ff_cold
     - met
   * - hemtrip_core (comparator)
     - comparator
     - delay for a step from 16 to 48 uA
     - 0.5 us
     - 0.470 us, fs_hot
     - met
   * - hemtrip_core (comparator)
     - comparator
     - supply current
     - 1.2 uA
     - 0.65 uA, ff_cold
     - met
   * - all but the switch
     - ratios
     - code-8 threshold unit against the copy, before trim
     - none
     - 0.994 to 1.010
     - reported

The leakage of the footer's VSS-side device from VDD is budgeted at tt only. At
the fast hot crossings it reaches 1.8 to 2.1 uA, which adds to the supply
current in test mode there, and the supply row is judged at tt. The copy's
drain falls to 0.15 V at 6 uA at ff_low_hot, where the self-cascode's lower
device still has its drain voltage but the copy reads low at the top codes.
That belongs to the model's code sweep.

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
     - -0.15 %, 0.49 %
     - +-2 % at 3 sigma
     - met, -1.62 to +1.31 %
   * - hemtrip_calsrc
     - mirror against the reference it sees
     - -0.09 %, 0.49 %
     - +-2 % at 3 sigma
     - met, -1.55 to +1.38 %
   * - hemtrip_dac
     - smallest and largest trim step
     - 0.89 and 1.16 LSB, 0.07 and 0.10 LSB
     - 0.5 to 1.5 LSB
     - met, 0.68 to 1.47 LSB at 3 sigma
   * - hemtrip_dac
     - unit at midscale
     - 127.3 nA, 7.0 nA
     - none
     - reported
   * - hemtrip_dac
     - code bits 1, 8 and 16 alone against a unit from code 31
     - -0.36, +0.01 and -0.01 %, 1.27, 0.58 and 0.23 %
     - none
     - reported
   * - hemtrip_bias
     - unit current from VBP
     - 124.7 nA, 0.42 %
     - none
     - reported
   * - hemtrip_bias
     - unit current from VBN
     - 146.5 nA, 5.0 %
     - none
     - reported
   * - hemtrip_bias
     - VCASP and VCASN
     - 0.433 V, 12.5 mV and 0.480 V, 3.4 mV
     - none
     - reported
   * - hemtrip_bias
     - supply current
     - 1.041 uA, 1.5 %
     - 1.2 uA
     - met

The reference's four composite units set the calibration source's mismatch,
since its 256 units average theirs. The code-8 bit error cancels in
calibration, since calibration and the row both use code 8. The other bits'
errors reach the threshold at other codes and belong to the model's code sweep.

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
