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

Review of the whole sensor
--------------------------

The whole sensor was reviewed again once the model, the logic and the
datasheet existed, from a clean-clone CI run, the func waveforms at tt, the
routed logic's current and runs outside the project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With the middle node at VDD the open footer's upper device has 1.1 V of
       V_DS and feeds 62 nA into VGND at code 8 and 300 nA at code 1 at
       ff_hot, which calibration never sees.
     - serious
     - A guard, a PMOS-input amplifier with an NMOS follower, holds the middle
       node within 7.4 mV of VGND while sensing, so MF2's leakage comes from
       VDD. The isolating switch, whose gate current was then most of what
       reached VGND, has half its gate area.
     - leak at ff_hot at the V_SNS of codes 1, 8 and 31 (row
       sensing_leakage), guard's phase margin at every corner (row
       guard_phase_margin), footer at ss_hot
   * - G2
     - VCASN was set for the code-8 density, so at ff_hot the copy read 2.6 %
       low at code 31 and, with V_SNS at 75 mV at code 1, high at the low
       codes. The model's sweep reached +4.27 %, and a whole-sensor trip at
       code 1 read 19.6 % low.
     - serious
     - VCASN comes from a replica of one sense unit under one copy cascode,
       fed with 125 nA x max(CODE, 1) at the trimmed unit current by the
       DAC, so the copy's drain follows V_SNS at every code.
     - model at every corner (rows code_sweep_model and low_code_model),
       whole-sensor trip at code 1 at ff_hot (rows code1_trip and
       model_agreement_code1), ratios at the crossings
   * - G3
     - The runs of CI added up to about 180 CPU-minutes, so a machine with
       two cores would need over 100 of CI's 120 minutes.
     - serious
     - Each run was made cheaper without changing what it measures: quiet
       windows with an oscillator clock, tolerances by testbench, the drift
       search in one session.
     - ``make test`` prints its processor time and fails over 90 minutes
   * - G4
     - The routed logic's clock tree drew 1.17 uA in every mode.
     - moderate
     - The kit's clock gate stops the clock wherever no flop can change.
     - idd, rows logic_current and normal_current
   * - G5
     - The bias lines settled 3.6 to 9.6 us after EN in calibration, where the
       calibration source's gate joins VBP, against 5 us.
     - moderate
     - The calibration source is 255 fingers of 0.5/2 um, a quarter of the
       gate, and the reference and the DAC's trim base are built of the same
       finger. Every line, VCASN at code 1 included, settles within 5 us.
     - bias at the locked and crossing corners (``make crossings``), row
       arming_settle
   * - G6
     - The flop that starts sensing samples the armed state on BLANK's fall, so
       a fall that races the arming edge of CLK can leave it metastable, and
       ISO_ON and the footer change together when TEST or RST_N falls.
     - note
     - The datasheet gives the window around the arming edge from the routed
       logic's timing with the kit's Liberty. The isolating switch now opens
       only once the footer gate is high.
     - datasheet's modes section; func prints VGND's rise at the TEST and
       RST_N edges (row mode_edge), edge at the crossings with 186 uA
   * - G7
     - X's fall at the code-8 decision pulled VCASN from 0.48 to 0.38 V through
       the copy cascode's gate-drain capacitance, and the middle node
       overshot VDD by 0.2 V at the footer gate's edges.
     - note
     - The replica line holds VCASN within 4 to 12 mV under a step of X,
       recovered in 0.06 to 0.08 us. The guard keeps the middle node's peak at
       the footer's closing at 0.29 to 0.35 V.
     - copy_output at the crossings, footer prints the middle node's
       excursions
   * - G8
     - The isolating switch's middle node was pulled to VDD whenever the
       switch was off, and the footer drivers' off devices leaked, so the
       analog part drew 2.1 uA in normal mode at ff_hot.
     - moderate
     - The pull-up acts only in calibration and the drivers' off devices are
       stacked. The rest is the footer's gate tunnelling (G11).
     - leak, row normal_analog_current
   * - G9
     - The drawn mirror's 0.3 um Metal2 straps carry up to 186 uA along
       160 um rows, about 1 % of the copy at code 31, which extraction of
       capacitance alone does not show.
     - moderate
     - Not built yet. It belongs with the drawing of the other blocks.
     - open, listed in signoff/pending

Review of the quiet sensor
--------------------------

The sensor was reviewed again once CI met its budget and the clock gate was
in, from a clean-clone CI run, the func waveforms at tt and runs outside the
project at the crossing corners with mismatch.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G10
     - At sf, 1.08 V and 0 C, a mismatch sample of trip stopped with
       'timestep too small' at the comparator's flip at a reltol of 1e-3.
     - serious
     - The stop comes at the onset of the comparator's first-stage flip after
       a long step. Trip runs at a reltol of 5e-4, and quiet windows over the
       bias waits pay for most of the cost.
     - trip with 10 samples at sf_cold and fs_cold in ``make crossings``
       (doc/corners.rst)
   * - G11
     - The footer stack's gate tunnelling is most of the normal-mode current.
     - moderate
     - The 1200 um stack stays, since the guard needs it and a lower gate
       voltage costs the footer drop's margin. Three attempts are recorded in
       doc/failures.rst.
     - leak and idd, rows normal_analog_current and normal_current, both
       out of reach
   * - G12
     - The routed logic leaks 1.32 uA of the sensor's 2.27 uA in normal mode at
       ff_hot, and a measure mode will add registers.
     - moderate
     - To be covered when the measure mode is built.
     - idd's normal_ua and ``make normal-current``
   * - G13
     - ``make test`` took 83 to 88 CPU-minutes against 90.
     - moderate
     - New runs are paid for by quiet windows in trip, func and the
       calibration scan.
     - ``make test`` prints its processor time
   * - G14
     - The documents named no ideal code for the calibration row and said the
       search lands on it at every corner.
     - minor
     - The datasheet names it and gives the search one step either side.
     - cal
