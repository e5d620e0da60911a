Design review
=============

The plan was reviewed before any circuit was designed, and reviewed again
later by reading the plan and the specification. Both reviews worked by hand
calculation and by following concrete cases through the plan. The table keeps
each fault that held, its fix, and the testbench or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single footer of 2 ohm at the slow corner leaks 0.6 to 2.3 uA at ff,
       70 C with VGND near 0.3 V. Calibration never sees this current, so the
       code-8 trip moves by 2 to 7 %. With VGND at VDD it leaks up to 8 uA.
     - serious
     - Stacked footer with its middle node pulled to VDD while sensing, with
       break-before-make against the footer gates.
     - leak at ff_hot (current from VGND at VDD and at V_SNS), footer at
       ss_hot, trip at ff_hot
   * - R2
     - At code 31 the domain draws 186 uA. A minimum-length isolating switch
       sized for 48 uA saturates near 60 to 90 uA at ss, 1.08 V, 0 C, VGND runs
       towards VDD and a gross defect reads pass.
     - serious
     - Sense diode and isolating switch sized at 186 uA at ss_cold. The switch
       became two devices in series with a pulled-up middle node, to meet both
       its drop and its off-leakage (see doc/failures.rst).
     - func flags 186 uA and not 62 uA at code 31, 6 uA and not 2 uA at
       code 1; vgnd prints VGND at 186 uA
   * - R3
     - Sensing opened by levels starts with TEST raised while BLANK is low,
       before the bias settles, and again after RST_N pulses or when TEST rises
       during calibration.
     - serious
     - The logic arms only after synchronised TEST, CAL_DONE, sixteen cycles
       of bias settling and BLANK seen high, and the footer opens at a BLANK
       falling edge. BLANK, TEST and RST_N close it through gates.
     - func checks keeps_test_blank_low, keeps_reset_pulse and
       keeps_test_in_calibration; the logic testbench's reset, TEST and
       BLANK cases in every state (row logic_bench)
   * - R4
     - A reference modelled with 100 Mohm loses 3.5 to 9.5 nA into its own
       resistance, moving every threshold by up to 1.9 %.
     - moderate
     - The reference is a cascoded sink with 1 Gohm and 1 pF in every
       testbench, and V_IREF / 1 Gohm is budgeted at 0.2 %.
     - trip prints v_iref at every corner
   * - R5
     - With the domain hung from the sensor's VDD source, idd reads 53 uA.
     - moderate
     - The domain has its own supply source in every testbench.
     - idd prints the current at 16 uA and at 48 uA, which differ by less
       than 1 uA
   * - R6
     - The logic runs as a co-simulation that draws nothing, so 0.8 uA of
       flip-flop current would not show in idd.
     - moderate
     - The logic holds its clocked state still once armed, and idd runs
       the routed netlist of the flow at transistor level.
     - idd at tt with CLK running, both comparator states (logic 0.059 uA of
       3.04 uA with its clock gated, within its 0.5 uA budget)
   * - R7
     - Rows that need the extracted core pass on the schematic in a
       configuration of kind models.
     - moderate
     - The drawn core has its layout key with parasitics in
       signoff/hemtrip.toml, and signoff/hemtrip_core.toml of kind analog
       runs its DRC, LVS and extraction.
     - threshold_error and decision_time simulate the extracted core, and
       hemtrip_core's configuration lists its DRC and LVS items

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a level-gated footer, BLANK falling just before the logic arms
       opens the footer late and without an edge, or never, and PASS_FAIL low
       then reads as a healthy domain.
     - serious
     - Only a BLANK falling edge that finds the logic armed starts sensing. A
       flop clocked by that edge samples the armed state, is cleared by TEST
       or RST_N low, and drives the SENSING output that qualifies PASS_FAIL.
     - func check keeps_early_blank, in the project's row arming_cases; the
       logic testbench moves BLANK edges across a whole clock period in 50 ns
       steps (row logic_bench)
   * - S2
     - A TEST low shorter than one clock period is never seen by the TEST
       synchroniser, so the logic stays armed and the footer reopens when TEST
       rises, with no BLANK edge.
     - serious
     - TEST low clears the TEST synchroniser and the arming state at once, and
       its release passes through the synchroniser.
     - func check keeps_test_glitch, in the project's row arming_cases; the
       logic testbench's TEST lows of 50 to 950 ns (row logic_bench)
   * - S3
     - A trim found at 0 C and 1.08 V and used at 70 C and 1.32 V can drift by
       about 3 % in a mirror near weak inversion, which uses all of the
       threshold budget's margin.
     - moderate
     - Trip runs that calibrate at one corner and measure at the other, with
       the same mismatch sample.
     - drift testbench, rows drift_cold_to_hot and drift_hot_to_cold
   * - S4
     - The supply-current row passes while the logic draws nothing in
       simulation.
     - moderate
     - The row is shown as excluding the logic until idd runs the synthesised
       netlist with the clock running.
     - idd with the routed logic at transistor level, row supply_current

Review of the first cut
-----------------------

The whole sensor was reviewed again once it ran at every corner on the
schematic, by reading the netlists and the function testbench's waveforms at
tt. Each fault below has a run that shows it mended.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The testbenches' ideal sources had no compliance. At the start of func
       VGND sat at 3.58 V with VDD at 0 and the IREF pin at -0.73 V, and in
       normal mode the reference pulled the pin to -0.22 V, so the open
       reference switch conducted and the sensor drew 0.61 uA with its bias
       off.
     - serious
     - The domain current collapses within 50 mV of the domain's supply, and
       IREF is a cascoded NMOS sink that can't pull the pin below VSS. The
       bias draws only leakage when off.
     - func prints vgnd_ramp_max and iref_ramp_min, idd prints normal_ua
   * - F2
     - A trim found at 0 C tripped 2.4 % low at 70 C, and one found at 70 C
       3.2 % high at 0 C, which leaves little of the 8 % beside mismatch.
     - serious
     - The sense mirror's ratio moved with temperature, since the copy's
       drain sat 0.1 to 0.4 V above V_SNS. VCASN now comes from a replica of
       the copy's cascode over half a sense unit, so the copy's drain sits at
       V_SNS at the code-8 trip.
     - rows drift_cold_to_hot and drift_hot_to_cold, ratios at the crossings
   * - F3
     - The bias settled in 6.4 to 9.2 us against 10 us before the logic could
       arm.
     - moderate
     - The logic waits 16 clock cycles after EN. In test mode every bias line
       settles in 1.3 to 1.6 us. The 6.4 to 9.2 us belonged to calibration,
       where the calibration source's gate loads VBP.
     - row arming_settle, bias at the crossings
   * - F4
     - The copy's cascode left saturation at ss_hot, with VCASN up to 0.77 V
       and the copy's output resistance 10 to 36 Mohm against 100 Mohm.
     - moderate
     - The replica VCASN of F2 holds the copy's drain at V_SNS, which leaves
       the cascode 0.3 V or more at the comparator's trip.
     - copy_output at the locked and the crossing corners, row
       copy_ratio_error of hemtrip_core
   * - F5
     - The calibration source's error against 64 x IREF reached 2.4 % (mean
       plus 3 sigma) against its 2 % budget, and it sets most of the
       threshold error.
     - serious
     - Each reference unit is four 1/4 um fingers, two in series of two, and
       the calibration source is 256 single fingers of the same W/L.
     - calsrc over 12 mismatch samples, row threshold_error
   * - F6
     - The sense node's wire estimate was counted twice, 30 fF in the mirror
       and 10 fF in the calibration source.
     - minor
     - The core's wiring comes from its extraction, and hemtrip_analog holds
       one estimate for each wire between the blocks.
     - pex of hemtrip_core, every whole-sensor testbench
   * - F7
     - With 1 nF on VGND instead of 200 pF, a decision at 48 uA takes 6.5 us
       and code 1 at 6 uA is not flagged within 30 us.
     - note
     - No row is missed, since the specification sets 200 pF. The datasheet
       will give the decision time against code and capacitance.
     - not built yet, listed in signoff/pending under datasheet
