Footer gate held one PMOS diode below VDD
=========================================

Attempt on the normal-mode rows normal_analog_current and normal_current.
A 16/0.13 um diode-connected PMOS was put in series with the footer driver's
last pull-up, in a copy of hemtrip_switch alone, so that the footer gates sit
one threshold below VDD in normal mode, where their gate tunnelling falls
steeply. Leak and footer testbenches, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Gate at VDD
     - Gate a diode below VDD
   * - Switch in normal mode, ff_hot
     - 830 nA
     - 400 nA
   * - Switch in normal mode, tt
     - 86.5 nA
     - 31.0 nA
   * - Drop at 10 mA, ss_hot
     - 19.1 mV
     - 24.1 mV
   * - Footer gate at ss_hot
     - VDD
     - 0.94 V, short of 90 % of VDD

The analog part would still draw about 500 nA at ff_hot against 300 nA. At tt
the whole sensor would draw about 94 nA against 100 nA, but only by leaving
the locked footer_drop row 0.9 mV of margin, and the footer's turn-on time to
90 % of VDD is then undefined. It was not adopted. doc/failures.rst keeps the
note "A footer gate held one PMOS diode below VDD".
