Design failures
===============

Each failure met while designing, with its cause and fix. Figures are from
schematic simulations in ngspice with the kit's models.

Isolating switch could not meet both its drop and its off-leakage
   A single NMOS long enough for the kit's lower long-channel threshold met
   the 30 mV drop at 186 uA at ss_cold but leaked 0.52 uA at ff_hot, and the
   shortest length that still met the drop leaked 42 nA with almost no gate
   overdrive left. The switch is now two devices in series whose middle node is
   pulled to VDD while off, with the same break-before-make as the footer.

The kit's threshold falls with channel length
   With SNS at 0.42 V at ss_cold the switch's resistance per square was 82
   kohm at 0.13 um, 27 kohm at 0.2 um, 15 kohm at 0.3 um and 7.5 kohm at
   1 um. The switch uses 0.3 um, since 0.5 um roughly doubled the gate area and
   its tunnelling current into VGND and SNS.

Break-before-make by timing alone had too little margin
   With only a NAND of FOOT_ON low and the footer gate low, the middle-node
   pull-up turned on just 114 ps before the footer gate fell to 0.3 V at
   ff_hot. A NOR now holds the footer gates low until the pull-up's gate is
   near VDD, so the two can't conduct together.

Co-simulation can't be restarted within one ngspice session
   A second transient in the same session left the Icarus instance with no
   ports ("mismatched XSPICE/co-simulator input counts: 17/0"). Testbenches
   that need two measurements on one mismatch sample (trip, cal) now run a
   single transient, and reset or reload the logic through its own pins.

A single-device sense mirror was up to 22 % off ratio
   sg13_lv_nmos loses about 5 % of its current for 100 mV less drain voltage
   even at 4 um length, and the copy's drain sits up to 0.35 V above V_SNS. The
   worst untrimmed ratio error was +21.6 % at ff_hot with VCASN at 0.8 V. Each
   unit is now a self-cascode pair with a shared gate (4/4 um below, 8/2 um
   above), which brought the worst case to +6.3 %.

The comparator's first input stage tripped too close to a rail
   An NMOS input over a diode, and then a current-starved inverter, tripped at
   0.32 to 0.68 V over corners. At ff_hot the trip point sat near the copy's
   saturation limit, so after a SAR step X had too far to travel to resolve
   0.4 % within 6 us. X now drives one gate of an NMOS pair whose other gate
   sees an inverter replica a little above VDD/2.

The copy's output resistance falls with a high cascode gate
   Above a VCASN of about 0.65 V the copy's cascode leaves saturation near the
   comparator's trip point, and the output resistance at 1 uA falls from
   100 to 175 Mohm to between 10 and 36 Mohm at 0.8 V. The bias block gives
   0.62 to 0.77 V over corners, so ss_hot sits low on this budget.

Narrow trim cells moved the DAC scale by 12 % over corners
   PMOS trim cells 0.35 um wide gave a DAC scale of +-12 % over corners,
   because the corners' width offset weighs hardest on narrow devices. The trim
   is now an M-2M ladder and base built only from the 1/4 um unit, and the
   scale holds within 0.3 %.

Stacked trim legs were weighted low
   Bits built as series stacks of cells lost current to DIBL and gave steps up
   to 1.55 LSB. The M-2M ladder gives steps of 0.99 to 1.11 LSB.

NMOS copies gained 20 % with drain voltage
   The 1/4 um NMOS unit gains about 20 % between 0.3 and 0.8 V of V_DS, so the
   uncascoded 2:1 copy in the DAC was 24 % high. The sum diode and its copy
   now have stacked diode-connected cascodes, and a tenth of a unit (ten units
   in series) beside the sum diode takes out the ladder's remaining 5 %. A
   single 40 um device overcorrected to -8 %, since long NMOS carry more current
   than W/L predicts.

An uncascoded calibration source read 3 % low
   A unit at 0.15 V of V_DS against the reference diode at about 0.45 V gives
   -3 %. The reference diode is now cascoded from VCASP at the same current
   density a finger as the calibration source's cascode.

The calibration source leaked 4.85 nA when off
   The 256 mirror fingers leak at ff_hot and the cascode passes it. A series
   PMOS off switch brings it to 0.5 nA.

Transients stalled on a floating cascode bulk and on many small instances
   A cascode whose bulk followed its source, and 256 single-finger instances on
   one node, both stopped the transient with 'timestep too small'. The bulk is
   tied to VDD, and the calibration source's mirror is one device of 256 unit
   fingers.

A one-unit master settled too slowly
   The trim DAC's master diode of one unit took 2.15 us to settle a 16-LSB
   step. Two units in the master and its copy bring it to 1.13 us.

The bias lines settle in up to 9 us
   VBP carries about 7.5 pF, most of it the calibration source's gate, and the
   500 nA reference diode charges it with a time constant of about 1.2 us.
   VCASP lags VBP, so the cascoded reference diode lets VBP undershoot by about
   10 mV and recover slowly. The slowest line settles in 6.4 to 9.2 us against
   the 5 us budget. The logic waits eight cycles after EN and then for BLANK
   to be seen high, so sensing never starts before 10 us. The budget was met
   later with a calibration source of 0.5/2 um fingers (see below).

The sensor testbenches ran 2 ms of CPU a microsecond
   A whole-sensor transient of 80 us took 50 s. The PSP model costs about 8 us
   a device evaluation, and the sense mirror, the calibration source and the
   threshold DAC had 230 unit instances between them. Each of those is now one
   device of the same total area and fingers, whose mismatch the kit draws from
   that area just as for the sum of independent units, and the testbenches take
   a 0.5 us maximum step. The same run now takes 25 s.

Runs stopped with 'timestep too small' at logic and comparator events
   With method=gear and reltol=1e-4, sample 4 at ss_hot and sample 2 at
   ff_hot of the trip testbench aborted at the moment PASS_FAIL switched. With
   the default reltol of 1e-3 those two finished, but func at ss_hot and three
   other trip samples aborted instead, during the supply ramp, the start of
   calibration and the trip itself. Trapezoidal integration with reltol=1e-4
   finished all six runs with the same figures to 0.01 %, and so did gear with
   reltol=1e-4 and gmin=1e-15. The testbenches took the trapezoidal setting,
   but the next whole run lost five other runs the same way, at the start of
   calibration and at the trip. Every one of them fell where the comparator's
   Schmitt trigger flipped, whose inner nodes carried only device capacitance,
   so the loop switched in picoseconds. With 5 fF wire estimates on the
   comparator's inner nodes all five finished, with either integration method
   and with the same figures to 0.01 %. One run in the next 56 still stopped,
   as the Schmitt trigger's input crept through its lower threshold during
   calibration. The Schmitt trigger's inner estimates are now 10 fF and the
   testbenches went back to gear integration at reltol=1e-4.

A threshold band on the logic's input bridges clocked the logic twice
   A band of 0.4 to 0.6 VDD on the bridges into the co-simulated logic, tried
   against the same stalls, passes an unknown level while the clock's 2 ns
   edge crosses it. Verilog takes both 0 to X and X to 1 as rising edges, and at
   ss_hot calibration ended a cycle early. The bridges switch at VDD/2 again.

The trim drifted 2.4 % between 0 C and 70 C
   A trim found at one end of the temperature range tripped 2.4 % low or
   3.2 % high at the other. The ratio testbench (benches/ratios.sp) split the
   threshold into its ratios at 0 C and 70 C. The calibration source against
   64 x IREF moved by 0.1 %, the DAC against IREF by -0.2 to -0.5 %, and the
   sense mirror by +1.9 to +2.4 %. VCASN came from a long diode of its own, so
   the copy's drain sat 0.1 to 0.4 V above V_SNS, and the self-cascode unit in
   weak inversion still gains with drain voltage, more so as it warms. VCASN
   now comes from a replica of the copy's cascode over half a sense unit, both
   at the current density of the code-8 trip, so the copy's drain sits at V_SNS
   there at every corner and temperature. The mirror now moves by 0.1 to 0.6 %.

The DAC's middle trim step reached 2.2 LSB over mismatch
   Twelve mismatch samples of the DAC at tt gave steps of 0.65 to 2.24 LSB
   against 0.5 to 1.5 LSB, all of the largest at the step from 31 to 32. The
   top sections of the M-2M ladder were single 1/4 um units, whose mismatch the
   middle step sees at 32 LSB. Each unit of bits 5 and 4 is now three devices
   in series of three 1 um fingers, the unit's W/L at nine times its area, and
   the same samples give 0.77 to 1.38 LSB.

Extraction kept every finger of the sense mirror as a device
   Drawn as two PCells of 32 fingers either side of M2, the mirror still came
   out of extraction as 138 devices, since Magic extracts each finger apart,
   and the whole-sensor testbenches took 1.5 times the CPU time of the
   schematic. A unit is now one finger of 8/4 um below and 16/2 um above, so M1
   is 32 fingers and M2 one, at the same total W and L and the same mismatch.

The Schmitt trigger's inner nodes lost their capacitance in the layout
   Extraction gave 4.2 fF on SP and 4.5 fF on SN against the 10 fF estimates
   that had kept ngspice from stalling at the flip. Each node now carries a MOS
   gate capacitor of about 10 fF in the schematic and the layout, which stays
   in inversion since SP stays above an NMOS threshold and SN a PMOS threshold
   below VDD.

The first routing of the core loaded X and the Schmitt trigger's nodes
   X ran beside VCASN for about 75 um and took 12 fF of coupling, and SCH, BUF
   and O2 carried 42 to 58 fF since their Metal3 columns stood at the far end
   of the core. X now takes the outermost track, the switching nets lie away
   from O1 and MIR, and the Schmitt trigger's columns stand at the
   comparator's own end. X carries 25 fF, 4 fF of it to VCASN, and SCH, BUF and
   O2 carry 16 to 19 fF.

The rule script missed two wide lines 0.2 um apart
   In a shielded separation check the wide copy of each line lies exactly on
   the metal and shielded its neighbour. The check now runs unshielded with
   merged markers.

Growing a ring-shaped substrate tie took 21 s
   KLayout's Minkowski sum of a tie with a hole and a circle was slow. The
   script cuts the ties into convex pieces first, which takes 1.4 s.

Ideal testbench sources left the rails
   At the start of func the 48 uA domain source charged VGND to 3.58 V while
   VDD was still 0, and the 500 nA reference source pulled the IREF pin to
   -0.73 V, and to -0.22 V in normal mode, where the open reference switch then
   conducted and the sensor drew 0.61 uA with its bias off. The domain current
   now collapses within 50 mV of the domain's supply, which follows VDD, and
   IREF is a cascoded NMOS sink (benches/reference_sink.spice).

The first cascoded reference sink was inaccurate
   Wide cascodes in weak inversion gave 30 to 450 Mohm, and the input cascode
   left saturation at ff_hot. The sink is now a low-voltage cascode with
   0.5/10 um mirrors and 10/10 um cascodes.

The PMOS mirrors sat in their knee
   VCASP left the reference diode and the mirrors 0.11 to 0.16 V of V_DS,
   where a 1/4 um unit moves 1 % for each millivolt. Different cascode DIBL at
   different drain voltages then gave -0.25 % in single units and -0.7 % in
   stacked units at ss_cold. XMCP is now 0.3/10 um, which gives 0.30 to 0.35 V.

The calibration source's PMOS off switch took the cascode's headroom
   It needed 0.78 V of V_SG at 32 uA at ss_cold. The off switch is now an NMOS
   driven by CAL_ON.

The calibration source's gate current met its gate switch
   The fourfold reference area gave the calibration source 4096 um2 of gate,
   whose tunnelling current of up to 7 nA flowed through the 1/0.13 um gate
   switch and cost 0.65 % at ss_cold. A 16/0.13 um switch leaked 14 nA from G
   into VBP while sensing at ff_hot, which moved ten trip samples there to a
   mean of -2.31 %. The switch is one PMOS of 8/1 um, with about 0.1 % of drop
   and 0.6 nA of leakage.

The first VCASN replica overran the bias budget
   A replica of half a sense unit at 500 nA raised the bias block's current
   to 1.38 to 1.45 uA at the crossings, against 1.2 uA. The replica is now an
   eighth of a unit at one DAC unit's 125 nA, and the block draws 1.01 to
   1.06 uA. The narrower replica leaves the mirror 1 % high, which the trim
   takes out, and its drift with temperature is the same.

The DAC's tenth-unit correction left every threshold 4 % low
   Ten units in series beside the sum diode took out 5 % of ladder gain while
   the PMOS mirrors sat at 0.11 to 0.16 V of V_DS. Once VCASP gave them 0.30 to
   0.35 V that gain was gone, the correction alone remained, and the code-8
   unit lay 3 to 5 % below IREF/4 at every crossing. With the untrimmed spread
   of -20 to +15 % at mean +-3 sigma, the trim could run out at its top code at
   ss_cold. The correction is removed, and the threshold against the copy is
   0.992 to 1.003 before trim over the crossings that the ratio testbench ran.

The calibration source's fourfold gate held VBP for 30 us
   With its units built like the reference's, the calibration source had
   4096 um2 of gate, which joined VBP at CAL_ON and settled in 29 to 32 us,
   while the search decides its top bit 14 us after EN. Once the DAC's
   correction was removed the ideal code at ss_cold moved to 33, and the search
   took the wrong top bit and landed two steps away. The calibration source is
   again 256 single 1/4 um fingers, the W/L of the reference's composite units
   at a quarter of the area. The reference's four units still set the
   mismatch, VBP settles in calibration in 3.7 to 9.1 us, the gate current
   falls to 0.3 nA, and the search lands on the ideal code.

The reference sink's input node stalled the comparator testbench
   At sf_cold the comparator testbench stopped with 'timestep too small' on
   the sink's input node, which carried only gate capacitance, at the moment
   the comparator flipped. The node now carries 100 fF of wiring, and every
   crossing runs through.

SENSING was unknown in Icarus after a reset with TEST low
   The flop that starts sensing is cleared on a falling edge of TEST AND
   RST_N. With TEST already low, asserting RST_N gives that signal no edge,
   so in simulation the flop kept its power-up X until the first BLANK fall.
   When TEST then rose with BLANK low, FOOT_ON and SENSING were X. The logic
   testbench counted 2 failed checks there, and the reset test counted 18
   unknown outputs on the RTL (FOOT_ON and SENSING of 9 of its 512 instances)
   and none on the gate-level netlist, whose flops clear on the level.
   Silicon was never at risk. SENSING is now gated by the armed state as well,
   which is known from the first clock in reset and is high whenever that
   flop is, so every known sequence behaves as before. Both tests count 0.

Operating points of the joined blocks each needed gmin stepping
   The model's block deck first stepped the code and trim pins with one
   operating point a setting, and every point fell back to gmin stepping at
   about a second each, 145 s of the corner's 5 minutes. A DC sweep of the
   domain current converges point to point in 60 ms, so the deck now sweeps
   the domain current for the copy, and a settings index whose pins follow
   straight lines between settings for the DAC. The trim is measured bit by
   bit, and the sum of the bits meets the direct run at trim 63 within
   0.01 %. The deck takes 37 s at tt.

The comparator's first stage could not be held in its linear range
   For .noise at the trip, the domain current was searched by DC sweeps until
   O1 crossed the mirror node. O1 crosses its range within about 0.5 nA of
   domain current, and ngspice at reltol 1e-4 resolves a few nanoamps, so the
   operating point landed at a rail. Tightening reltol to 1e-6 took 6.5
   minutes and still missed. The noise is now taken at X, the comparator's
   input, where 6 mV a nanoamp keeps the operating point linear.

The open footer leaks more than budgeted at the fast corner's low V_SNS
   The leak testbench holds VGND at 0.3 V, but at ff_hot the sense diode sits
   at 0.075 V at code 1 and 0.16 V at code 8. There the open footer feeds
   300 nA and 62 nA into VGND, and the isolating switch's gate 60 nA and
   40 nA into SNS, against the footer's budget of 30 nA. The model carries
   this current, which lowers the threshold by 0.9 % at code 4 at ff_hot. It
   was listed in signoff/pending until the guard on the middle node (see
   below).

The copy reads low at the top codes at ff_hot
   After calibration at code 8 the model gives +4.27 % at code 31 at ff_hot
   against the stretch limit of 4 %, since the mirror's error runs from
   -1.6 % at code 8 to +2.6 % at code 31 while the copy's drain falls. The
   other locked corners stay within -1.83 to +1.62 %. The copy's cascode now
   follows the code (see below), and the sweep at ff_hot is -1.0 %.

An output delay against BLANK put a hold check on the footer gates
   The first constraints gave FOOT_ON and SENSING an output delay of 0 against
   BLANK. OpenSTA then checked hold on the path from the BLANK pin through
   gates alone to FOOT_ON, with 0.06 ns of slack on the synthesised netlist at
   the fast corner, and the flow's hold repair with its 0.1 ns margin would have
   slowed the footer's opening and closing with buffers. Those paths now have a
   maximum delay of 20 ns from BLANK, TEST and RST_N and from the flop that
   starts sensing, and no hold check.

A path from the armed state to the footer gates had no constraint
   Once SENSING was gated by the armed state as well, the path from that CLK
   flop to FOOT_ON and SENSING was covered by no constraint, since the footer
   gates' maximum delays started at BLANK, TEST and RST_N only.
   check_setup counted no unconstrained endpoint, because each of the two
   outputs had other, constrained paths, and OpenSTA reports an endpoint's
   worst path alone. The maximum delay of 20 ns now starts at CLK as well, and
   the flow's report searches every pair of input or register and output for
   a path with no constraint, which finds none.

The routed logic draws twice its share of the supply budget
   With the routed netlist and its extracted wiring at transistor level in the
   idd testbench, the logic draws 1.17 uA at tt in test mode (both comparator
   states) and in normal mode, against 0.5 uA planned. The clocked state is
   still once armed, but the clock tree and its dummy loads, 21 cells on 0.1
   pF of wiring, and the clock pins of the 36 flops switch on every edge of
   CLK. A netlist one cell smaller without its wiring drew 1.08 uA. The sensor
   with its logic draws 4.15 uA in test mode at code 8 against 6 uA, so the
   row is met. No clock gating was added then. The kit's clock gate, shut
   wherever no flop can change, later took the logic to 0.059 uA in test mode
   at code 8 and 0.057 uA in normal mode at tt, nearly all of it leakage.

The routed logic without its wiring stopped idd at a clock edge
   With bare cells, whose inner and connecting nodes carried only device
   capacitance, one netlist of the routed logic ran through and the next,
   one cell larger, stopped idd with 'timestep too small' on CLK at 23.5 us.
   The logic alone stopped the same way at 4.5 us. Each net of the logic now
   carries its extracted capacitance from the flow's SPEF, 0.69 pF in all over
   255 nets, coupling taken to ground, and both run through.

The logic at transistor level made idd four times too long
   The routed logic brings 2226 PSP devices. Over the first 5 us a Newton
   iteration of the whole sensor cost 24 ms against 4 ms with the logic in
   Icarus, and the run took 3993 iterations against 2774. A run over the
   former 150 us was stopped after 15 minutes of CPU, and one over 67 us took
   18.5 minutes. Looser tolerances were tried on the logic alone and on a
   chain of five inverters and a flop. A reltol of 1e-3, or a chgtol of 1e-13
   or 1e-12, cut the iterations by 1.6 to 3.3 times but raised the chain's
   charge per clock cycle by 10 to 21 % against a reltol of 1e-5, and a reltol
   of 1e-3 stopped the whole sensor with 'timestep too small' at 26.5 us. The
   testbench keeps the project's tolerances and measures four clock periods in
   each state, with TEST raised 4 us earlier. With the wiring it still takes
   18.5 minutes of CPU at tt.

The supply sweep did not finish with the logic at transistor level
   The supply_sweep testbench first ran the routed logic at transistor level
   like idd. With no domain current before sensing it stopped at 19 us with
   'timestep too small' on VGND, and with 2 uA from the start it ran past
   signoff's 30 minutes in 180 us of clocked simulation. The sweep now runs
   the logic in Icarus, and the datasheet adds the logic's share from idd,
   which does not depend on the code.

The whole CI run took 41 minutes
   With the model, the flow and the routed logic in idd added, .ci/run took
   40 min 41 s on 8 cores. idd ran for 20.8 minutes and, queued behind 52
   runs of the locked rows, ended last. KLU as the solver failed idd's
   operating point. idd's windows now follow the earliest arming that the
   logic allows, which cut its run from 18.5 to 15.8 minutes of CPU at tt with
   the same figures (test_ua 4.155 uA), and .ci/run then took 32 min 42 s,
   still over the 30 minutes aimed at, which signoff/pending says.

A digital clock into the co-simulation reported time reversals
   With the clock made by an XSPICE oscillator straight into the logic, the
   trip testbench ran 2.6 times faster with the same figures, but the Icarus
   shim reported 13 time reversals, each where the logic's outputs changed in
   calibration or in the reload. ngspice runs the co-simulation once a step
   has converged and may still reject that step for its truncation error, so
   the logic has already passed the clock edge when the analog side steps
   back. The oscillator now clocks the logic only in quiet windows, where its
   outputs hold and its one changing input is the comparator, and the pin's
   clock with 100 ns edges runs everywhere else.

The drift testbench's ramps read 0.5 % high
   Operating points cost most of the drift run, so the first rework searched
   the trim in one transient and took each threshold from a ramp at the trip
   testbench's rates. At tt the thresholds moved by +0.5 % and +0.8 % against
   the halving search, which is the ramp's lag that the model's agreement row
   shows as well. A DC sweep of the domain current carries no lag, and its
   thresholds agree with the halving search within 0.06 %.

A calibration scan of 8 us a code read the ideal code one step high
   At tt the copy loses at code 32 by so little that the comparator falls 7.4
   to 7.6 us after the code is loaded, so a reading at 7.5 us turns on a few
   tens of nanoseconds. A scan of the five codes around the searched one read
   code 32 as a win, and so did the full scan once the clock had 100 ns edges,
   which load each code 20 to 45 ns later. Each code of the scan now waits
   16 us and is read at 15.5 us, which reads code 32 as a loss, as the full
   scan with 2 ns edges did.

The analog part draws three times its normal-mode share at the fast corner
   In normal mode at ff_hot the analog part drew 2.1 uA with the footer on and
   the isolating switch and bias off. The switch's middle-node pull-up held
   both 64 um devices at full V_DS whenever the switch was off, and the
   footer gate drivers' off devices leaked from the rails. The pull-up now
   acts only in calibration, where it keeps the calibration current in SNS,
   the node is held low in normal mode, and each driver's off device is two
   in series. The leak testbench then read 949 nA at ff_hot and 91.8 nA at
   tt, and 808 nA and 85.5 nA of these are gate tunnelling of the two 1200 um
   footer devices, which are on in normal mode and draw it from VDD through
   their drivers. Narrower footers were tried in a copy of the switch. At
   1000 um the drop at 10 mA at ss_hot rose to 22.0 mV and the current fell
   to 816 nA at ff_hot and 77.6 nA at tt, and at 900 um to 23.9 mV, 749 nA
   and 70.5 nA, so both stay far over 300 nA and the footers keep 1200 um.
   A weak keeper in place of the on driver was not built, since the gate
   tunnels the same current from VDD through whatever holds it high. A gate
   held below VDD was not tried, since it raises the footer's drop.
   Two ways of lowering the footer gate's voltage in normal mode were tried
   later (see below).

The drift search stopped at a trim step in some samples
   The drift testbench's search is one transient that stops at the end of each
   bit's wait and alters the trim sources before it resumes. At tt, sample 5
   stopped with 'timestep too small' at 8 us, since the altered source jumps
   where the transient has no breakpoint. Trim lines through 10 ns of RC failed
   in 5 of 10 samples, and a fresh operating point for each decision passed in
   all 10 but cost 57 s of processor time a sample against 40 s. A pulse source
   now puts a breakpoint at the end of every bit's wait, where the step that
   follows is short and of first order, and the search ran through in all
   samples at tt, ss_cold and ff_hot.

Clock edges of 100 ns gave one trip run in 40 a time reversal
   With the pin's clock at 100 ns edges outside the quiet windows, one trip
   run at ss_hot (sample 4) stopped at 294.5 us, a clock edge in the reload
   after calibration, with 'XSPICE time is behind vtime' and a time reversal
   in the Icarus shim. An analog step that crossed the bridge's threshold in
   the middle of a slow edge was rejected after Icarus had taken the edge.
   The clock has 2 ns edges again. Since the quiet windows carry most of the
   run, trip at tt then took 76 s of processor time with the same figures
   (-0.1295 % and +1.0139 %), and all ten samples at ss_hot ran through.

The routed logic stopped at clock edges at transistor level once gated
   With the clock gate in the routed logic, idd stopped with 'timestep too
   small' at tt at 24.5 us, the edge that arms the logic, after 12.6 minutes
   of processor time, and the normal-current record at ff_hot stopped at
   36 us. Each stop came 0.6 ns into a clock edge after a long step, and the
   node named moved between vgnd, clk, rst_n and nodes inside cells from run
   to run. The logic alone with its outputs loaded stopped the same way at
   17.5 us. A 1 Gohm path on VGND moved the whole run's stop to 23 us. A
   shunt capacitance on every node (cshunt) moved it to 6 us at 10 aF, and
   the logic alone's to 17 us at 1 aF and 34.5 us at 10 aF. idd now starts the logic in the state that a gate-level run of the
   routed netlist reaches once armed, held at the operating point by .ic on
   each flop's holding latch, so that the transistor-level run has no
   free-running clock edge before its windows. That run still stopped at
   9.5 us with gear, and at 15.25 us with a largest step of 20 ns, each
   0.6 ns into a 2 ns input edge. With trapezoidal integration it ran through
   in 340 s of processor time, and its test-mode figures agreed with those of
   the gear run that reached them: test_ua 3.0419 against 3.0420 uA, the
   analog part within 0.2 % and the logic within 2 %. At ff_hot the same deck
   stopped at 3 us. Shunts of 1 Tohm from every node to ground (rshunt), a
   largest step of 20 ns, or a gmin of 1e-11 each carried it through at
   ff_hot, and a 1 ohm resistance in series with the domain's 200 pF did not.
   At tt the shunts stopped it at 2.5 us and the gmin at 15.25 us, and only
   the largest step of 20 ns ran through at both corners (378 s at tt, with
   test_ua 3.0434 uA against trap's 3.0419 uA). idd keeps trap with that step.
   Every fix here moved a stop from one edge to another, so a new netlist of
   the logic or another machine may stop again.

The drift testbench did not converge at a relative tolerance of 1e-3
   The whole-sensor testbenches with the logic in Icarus run at a reltol of
   1e-3, which at tt cut trip from 76 to 47 s of processor time, func from 263
   to 121 s, cal from 145 to 75 s, model from 209 to 112 s and vgnd from 70 to
   25 s, with each figure the same or within 0.003 % (func's decision time
   within 4 ns). The drift testbench at 1e-3 stopped with 'timestep too small'
   in 5 of 10 samples at tt, func stopped the same way while sensing at code 1
   at ss_cold and ss_hot, and settle's two trips, which agree within 0.0005 %
   at 1e-4, differed by 0.09 %. Drift and settle keep 1e-4. func runs at
   5e-4, where it passed at the four locked corners in 133 s of processor
   time a run against about 224 s at 1e-4, its decision times within 2 ns.

The drift sweeps in two steps cost more
   Each drift threshold is a DC sweep of 201 points. A sweep in steps of 1 %
   followed by a fine sweep over the three steps around its crossing gave the
   same figures in all ten samples at tt, but took 58 s of processor time for
   the nominal pair of runs against 30 s, since each sweep starts with an
   operating point of a few seconds and the points that follow cost little.
   The single sweep stays. Both directions of a sample then moved into one
   ngspice session, which shares one mismatch sample by itself and drops the
   untrimmed threshold that each of two sessions had measured to show it.
   That took 25 s against 30 s with the same figures at tt, ss_cold and
   ff_hot.

The first footer guard had 56 degrees of phase margin
   The guard holds the footer's middle node at VGND's potential while
   sensing, with a PMOS-input amplifier driving an NMOS follower onto MID.
   With a 0.6 pF MIM capacitor and a 4/1 um input pair its loop had 56 to 58
   degrees of margin at ss_cold and tt. Lengthening the pair to 2 um left the
   loop gain at 31 dB, and a 0.86 pF capacitor gives 64 to 86 degrees at the
   four locked corners (benches/guard.sp).

The guard raised the analog part's normal-mode current
   The first guard took leak.normal_analog_na at ff_hot from 949.1 to
   954.6 nA, most of it through the follower's 2 um supply switch. The
   supply switches are now two 0.3/0.3 um devices in series and the new
   detector and NOR devices are narrower, which gives 948.1 nA at ff_hot and
   91.4 nA at tt.

The isolating switch's gate current fed VGND while sensing
   With the guard, MF1 keeps at most 7.4 mV of V_DS and the footer's share of
   the current into VGND at code 1 at ff_hot fell from about 320 nA to 3 nA.
   The isolating switch's 38 um2 of gate, at VDD while sensing, still
   tunnelled 121 nA into its channel, and 58 nA at code 1 left through VGND,
   against 30 nA. The switch is now two 48/0.2 um devices of half the gate
   area. It drops 22.4 mV at 186 uA at ss_cold against 30 mV (17.2 mV
   before), and the current into VGND is 24.8 nA at code 1.

A footer gate held one PMOS diode below VDD (normal-mode current)
   A 16/0.13 um diode-connected PMOS in the footer driver's last pull-up,
   tried on a copy of the switch alone, cut the normal-mode current from 830
   to 400 nA at ff_hot and from 86.5 to 31.0 nA at tt, as the footer's gate
   tunnelling falls steeply with its voltage. The drop at 10 mA at ss_hot rose
   from 19.1 to 24.1 mV against 25 mV, and the gate stopped at 0.94 V at
   ss_hot, short of 90 % of VDD, so the turn-on time was undefined. It was
   not adopted.

A footer gate held by a long keeper alone (normal-mode current)
   A 0.15/16 um PMOS as the only pull-up of the footer gate, tried statically
   on a copy of the switch, drew 304 nA at ff_hot and 60.5 nA at tt with a drop
   of 19.6 mV, but its turn-on edge would need a strong pull-up released by a
   gate-high detector, which was not built. With that the analog part would
   still draw about 420 nA at ff_hot against 300 nA.

A replica of an eighth of a unit held the copy's drain at code 8 only
   VCASN came from an eighth of a sense unit under an eighth of the copy
   cascode at 125 nA, the density of the code-8 trip. At ff_hot the copy's
   drain then sat 203 mV above SNS at code 1 and 74 mV below it at code 31, and
   the mirror read -12.4 % and +2.6 % there. The DAC now feeds one whole sense
   unit under one whole copy cascode with 125 nA x max(CODE, 1) at the trimmed
   unit current, from code-weighted units on a master line of their own, and
   the mirror reads -5.7 % at code 1 and -0.2 % at code 31 at ff_hot (ratios).

A diode-connected replica cascode leaves the copy high at the fast corner's low codes
   With the whole replica the copy's drain still sits 23 mV above SNS at code
   1 at ff_hot, since the replica cascode works at a V_DS of 38 mV, its own
   V_GS, while the copy cascode has about 0.7 V, and the copy reads 5.7 % high
   (2.8 % at code 2). Holding the replica cascode's drain at 0.65 V with an
   ideal source, in a scratch run, gave +0.02 % at code 1. A regulated replica
   drain would be a feedback loop with a stability testbench of its own and
   was not built. The threshold error at code 1 at ff_hot is -6.4 % in the
   model and -5.5 % in the whole sensor against 8 %.

A replica master of 0.5/2 um NMOS fingers read 30 % low
   Shrinking the replica master's NMOS copy, to load the DAC's sum nodes less,
   lowered VCASN by 27 mV at tt and moved the mirror by +0.24 to +0.88 %. The
   copy is back to 1/4 um units.

Pulling the calibration source's cascode gate low while off slowed calibration
   Holding K at VSS while CAL_ON is low, so that it shares charge with VCASP at
   CAL_ON, raised the lines' settling in calibration at ss_cold from 6.7 to
   10.5 us. It was dropped.

A calibration source of 0.5/2 um fingers alone read up to 10 % high
   A quarter of the gate on VBP brought the settling in calibration at
   ss_cold to 4.0 us, but against a reference of 1/4 um fingers the source read
   -1.2 to +10.1 % over six corners, since the threshold voltage depends on
   channel length. The reference's units are now stacks of the same 0.5/2 um
   finger, four in parallel, four deep, at the same W/L and area, which puts
   the source at -0.5 to +0.6 %.

The reference on 0.5/2 um fingers moved the DAC unit by 9 % at the fast corners
   With the reference changed and the DAC's 1/4 um units not, the midscale
   unit ranged from 113 to 128 nA, and two drift samples at ff_hot calibrated
   to trims 35 and 57. The trim base, three quarters of midscale, is now built
   of the reference's finger, and the unit holds at 124.0 to 126.6 nA over 12
   corners.

Single 0.5/2 um fingers carried 0.4 % more than the stacked reference
   With 256 fingers the calibration source read +0.56 % on average over 12
   mismatch samples at tt, +2.05 % at mean plus 3 sigma. With 255 fingers it
   reads +0.15 % on average and -1.64 to +1.94 % at mean +-3 sigma. Every line
   now settles within 3.6 to 4.3 us of EN in calibration and 2.4 to 2.9 us in
   test mode, VCASN at code 1 included, at the locked and crossing corners.

The bias testbench read the comparator's flip as settling
   With X left free in calibration, the copy and the threshold balanced and
   the comparator flipped 13 us after EN, and its kick on VBN and VCASP read as
   12.0 to 13.6 us of settling at fs_cold and fs_hot. The testbench now holds
   X at VDD/2.

The comparator testbench stopped on the reference sink's nodes
   At the comparator's flip the run stopped with 'timestep too small' on
   reference_in and on reference_cascode at tt, ss_cold, ff_cold and sf_cold.
   1 pF on each of the sink's nodes did not carry ff_cold through by itself.
   With those and a largest step of 0.2 us the testbench runs through at all
   12 corners, at 124 s a run.

The code-following replica leaked in normal mode
   The analog part drew 6.1 nA more at ff_hot in normal mode, since the
   replica's master line floated to 0.73 V with its units partly on, and the
   units leaked into VCASN held at 0 V. The DAC now takes EN and pulls the
   master line to VDD while the bias is off, which leaves 4.1 nA more than
   without the replica at ff_hot (952.2 nA) and 0.6 nA at tt.

The model's domain points at their own codes needed gmin stepping
   With VCASN following the code, the blocks deck takes each domain point at
   its own code. Each change of the code pins in the DC sweep fell back to
   gmin stepping, about a second each, with or without points between codes,
   and a larger iteration limit made it ten times slower. The deck visits ten
   codes (1, 2, 3, 4, 6, 8, 12, 16, 24 and 31), each with X at the reference
   and one step above, and the model interpolates between them. Sweeping the
   DAC's settings in whole steps rather than tenths cut 9 s at tt with the
   same figures.

The trip testbench stopped at the comparator's first-stage flip
   With the schematic core at sf_cold, 5 of 20 trip runs stopped with
   'timestep too small' at the fixture's reltol of 1e-3, at the trimmed ramp
   (180.75 and 186.75 us) and in calibration (20 and 55 us). Each stop came
   where the comparator's first stage starts to flip. At the ramp the
   transient had just taken a 0.5 us step that moved O1 by 34 mV, and no
   later step converged. The node named in the message (vgnd, reference_in)
   was only where the collapse ended, since 1 pF on reference_in or a gmin of
   1e-15 stopped at the same instant. A largest step of 0.25 us carried 3 of
   the 5 through, itl4=100 none, and 10 fF on O1 and MIR 4 of the 5. A reltol
   of 7e-4 or 5e-4 carried all 5 through. Trip now runs at 5e-4, with 9 %
   more time points and its figures within 0.0023 %, and all 20 samples at
   sf_cold and fs_cold run through with the extracted core.

An earlier BLANK fall in the trip testbench's reload left the untrimmed trip unmeasured
   Moving the reload's BLANK fall from 315 to 308 us, to save about 7 % of
   trip's time points, gave no untrimmed trip at tt, since the logic arms 16
   cycles after CAL_DONE, about 311.5 us, and was not yet armed at 308 us.

The supply sweep read the DAC at the wrong codes
   The supply sweep steps the code while sensing, and at each step one code
   bit falls as the next rises. In the co-simulated logic the falling bit
   stayed high, so code 8 was applied as 15, the comparator read pass at 1.5
   times the threshold, and the sweep gave 5.85 uA at code 8 against 4.29 uA
   with code 8 held from the start. The same logic in Icarus alone, and the
   func testbench's code steps while blanked, pass every bit. Each rising bit
   now follows the falling one by 0.2 us, and the sweep counts the windows in
   which the comparator is not in its expected state.

The whole CI run took 113 processor minutes
   With the guard, the code-following replica and the new rows, ``make test``
   took 113.3 processor minutes on a clean clone against 90, and 104.5 in
   the next run, where the run before them took 84.8. A whole-sensor time point costs about 16 % more
   with the 47 added devices, trip runs at a reltol of 5e-4, and the model's
   planted fault now reruns the model at four corners. Quiet windows over the
   bias waits of trip, over func's CODE 0 sensing and over the calibration
   scan's first four codes cut those runs by 10 %, a few percent and 7 %, and
   the blocks deck's whole steps cut 9 s a model run, each with the same
   figures. The budget stays open in signoff/pending.
