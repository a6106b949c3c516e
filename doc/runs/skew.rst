Hold and chopper controls skewed
================================

The track testbench (10 mT from power-up, plate offsets of -0.6, +0.9, -0.8 and +0.5 mV) was run
once at the typical corner with ``make skew``: as built, with the chopper control 100 ps late,
and with the track and output track-and-hold controls 100 ps late. The delay sits between the
logic and the blocks' drivers, as an XSPICE buffer in a copy of the top level. The hold is half
a clock away from the chopper flip, so neither skew moves the figures.

.. list-table::
   :header-rows: 1

   * - Case
     - Gain (V/V)
     - Ripple, larger line (uV)
     - Supply (mA)
   * - as built
     - 99.569
     - 15.183
     - 2.248
   * - chopper 100 ps late
     - 99.569
     - 15.185
     - 2.248
   * - hold 100 ps late
     - 99.573
     - 15.183
     - 2.248
