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
     - The logic arms only after synchronised TEST, CAL_DONE, eight cycles of
       bias settling and BLANK seen high, and the footer opens at a BLANK
       falling edge. BLANK, TEST and RST_N close it through gates.
     - func checks keeps_test_blank_low, keeps_reset_pulse and
       keeps_test_in_calibration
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
     - The logic holds its clocked state still once armed, and idd is to run
       the synthesised netlist at transistor level.
     - not built yet, listed in signoff/pending
   * - R7
     - Rows that need the extracted core pass on the schematic in a
       configuration of kind models.
     - moderate
     - The drawn core gets its layout key with parasitics and a configuration
       of kind analog. Until then signoff/pending says the two rows are met on
       the schematic only.
     - not built yet, listed in signoff/pending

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
     - func check keeps_early_blank, in the project's row arming_cases
   * - S2
     - A TEST low shorter than one clock period is never seen by the TEST
       synchroniser, so the logic stays armed and the footer reopens when TEST
       rises, with no BLANK edge.
     - serious
     - TEST low clears the TEST synchroniser and the arming state at once, and
       its release passes through the synchroniser.
     - func check keeps_test_glitch, in the project's row arming_cases
   * - S3
     - A trim found at 0 C and 1.08 V and used at 70 C and 1.32 V can drift by
       about 3 % in a mirror near weak inversion, which uses all of the
       threshold budget's margin.
     - moderate
     - Trip runs that calibrate at one corner and measure at the other, with
       the same mismatch sample.
     - not built yet, listed in signoff/pending
   * - S4
     - The supply-current row passes while the logic draws nothing in
       simulation.
     - moderate
     - The row is shown as excluding the logic until idd runs the synthesised
       netlist with the clock running.
     - listed in signoff/pending under the logic's current in idd
