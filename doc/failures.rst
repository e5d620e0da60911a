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
