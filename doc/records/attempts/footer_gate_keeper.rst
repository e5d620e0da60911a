Footer gate held by a long keeper
=================================

Attempt on the normal-mode rows normal_analog_current and normal_current.
A 0.15/16 um PMOS as the only pull-up of the footer gates was tried statically
in a copy of hemtrip_switch alone, leak and footer testbenches, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Driver as built
     - Keeper alone
   * - Switch in normal mode, ff_hot
     - 830 nA
     - 304 nA
   * - Switch in normal mode, tt
     - 86.5 nA
     - 60.5 nA
   * - Drop at 10 mA, ss_hot
     - 19.1 mV
     - 19.6 mV

The keeper cannot raise the 2.9 pF of footer gate within the 50 ns of the
footer's turn-on budget, so it would need a strong pull-up released by a
gate-high detector, which was not built. With the rest of the analog part the
sensor would still draw about 420 nA at ff_hot against 300 nA, and about
124 nA at tt against 100 nA with the logic. doc/failures.rst keeps the note
"A footer gate held by a long keeper alone".
