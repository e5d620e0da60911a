Narrower footer devices
=======================

Attempt on the normal-mode rows normal_analog_current and normal_current.
The two stacked footer devices were narrowed from 1200 um to 1000 um and to
900 um in a copy of hemtrip_switch, with the leak testbench (normal mode,
footer on, isolating switch and bias off) and the footer testbench (drop at
10 mA at ss_hot), schematic.

.. list-table::
   :header-rows: 1

   * - Width of each device
     - Drop at 10 mA, ss_hot
     - Analog part in normal mode, ff_hot
     - Analog part in normal mode, tt
   * - 1200 um
     - 19.1 mV
     - 949 nA
     - 91.8 nA
   * - 1000 um
     - 22.0 mV
     - 816 nA
     - 77.6 nA
   * - 900 um
     - 23.9 mV
     - 749 nA
     - 70.5 nA

Even at 900 um, 1.1 mV inside the drop's limit of 25 mV, the analog part
draws 2.5 times the 300 nA of normal_analog_current at ff_hot, and with the
routed logic's 58 nA the whole sensor draws about 129 nA at tt against the
100 nA of normal_current. Gate tunnelling falls only in proportion to the
width, while the drop rises in inverse proportion. The footers keep 1200 um.
doc/failures.rst keeps the note "The analog part draws three times its
normal-mode share at the fast corner".
