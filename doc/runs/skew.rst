Hold and chopper controls skewed
================================

The skew testbench, the track testbench (10 mT from power-up, plate offsets of -0.6, +0.9, -0.8
and +0.5 mV, the amplifier's input noise) with a fixed record of 24 cycles and its figures over
cycles 17 to 24, was run once at the typical corner with ``make skew`` on 2026-12-21: as built,
with the chopper control 100 ps late, and with the track and output track-and-hold controls
100 ps late. The delay sits between the logic and the blocks' drivers, as an XSPICE buffer in a
copy of the top level. The hold is half a clock away from the chopper flip, so neither skew
moves the figures.

.. list-table::
   :header-rows: 1

   * - Case
     - Gain (V/V)
     - Ripple, larger line (uV)
     - Supply (mA)
   * - as built
     - 100.186
     - 21.062
     - 2.248
   * - chopper 100 ps late
     - 100.186
     - 21.029
     - 2.248
   * - hold 100 ps late
     - 100.174
     - 21.074
     - 2.248

The three runs draw the same noise, so the differences come from the skew. They were
made with ``signoff sim`` on the schematic netlists, nominal devices, on the design of this
commit.
