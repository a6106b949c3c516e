Moving field
============

A field that moves within the band enters every decision that compares held values taken at
different times. The loops' decisions are chosen so that a linear field cannot push a counter the
wrong way (see "Decisions" and "Loops" in the design notes), and these runs show what is left with
a 40 mT sine, the largest field the amplifier takes (4 mV of Hall voltage, 0.4 V at the output).
The figure is the larger ripple line of the error, the phase value over 100 less the Hall
voltage that the plate model made at that phase's hold instant, over the worst eight-cycle window
and in the worst single cycle.

Model sweep
-----------

``make field-sweep`` runs the cycle-level model of the loops (``model/loop.py`` with the rules of
``model/logic.py``) with 25 uV rms of noise on each held value, decision offsets of 7 uV for two
held values and 4 uV for four (cancelled on average by the comparator's swap), the loop
testbench's plate offsets, and 200 seeds of noise and field phase for each case. Windows start at
sequencer cycle 23, which is cycle 25 of the testbenches. "After" switches the field on at that
cycle, crossing zero with its largest slope.

.. list-table::
   :header-rows: 1

   * - Field (kHz)
     - Power-up, 8 cycles, median / max (uV)
     - Power-up, 1 cycle, max (uV)
     - After, 8 cycles, median / max (uV)
     - After, 1 cycle, max (uV)
   * - 1
     - 22.9 / 57.4
     - 114.4
     - 23.1 / 42.8
     - 108.1
   * - 2
     - 25.5 / 57.4
     - 123.4
     - 24.4 / 45.6
     - 106.3
   * - 5
     - 34.1 / 66.8
     - 129.3
     - 28.1 / 56.2
     - 106.3
   * - 10
     - 35.8 / 65.9
     - 143.5
     - 32.1 / 55.3
     - 114.3
   * - 15
     - 42.7 / 79.8
     - 131.3
     - 35.9 / 64.0
     - 125.4
   * - 20
     - 46.1 / 94.1
     - 151.7
     - 41.2 / 74.3
     - 120.7
   * - 25
     - 56.1 / 86.1
     - 150.4
     - 40.6 / 84.5
     - 155.0
   * - 30
     - 51.4 / 86.7
     - 146.9
     - 39.6 / 78.7
     - 123.9
   * - 40
     - 89.0 / 120.6
     - 184.1
     - 38.6 / 114.2
     - 165.3

With the field switched on after the loops have settled, the median eight-cycle figure is
largest at 20 kHz, so that is the frequency of the transistor-level case below. Up to 30 kHz the
eight-cycle figure stays under 100 uV in every seed. At 40 kHz the field's curvature over a
cycle is no longer small (about 250 uV of second difference over 1 us), which no decision on four
values removes, and the power-up case reaches 89 uV in the median. The single-cycle figures
carry the noise of one cycle's four values and so exceed 100 uV in a few seeds at every
frequency.

Transistor level
----------------

.. list-table::
   :header-rows: 1

   * - Case
     - Run
     - 8 cycles (uV)
     - 1 cycle (uV)
     - Converged by
   * - power-up into 40 mT at 10 kHz
     - ``field`` bench of ``signoff/tarn_spin.toml`` at tt (row moving_field)
     - 31.0
     - 53.4
     - cycle 13
   * - 40 mT at 20 kHz from cycle 24
     - ``make field-after`` at tt
     - 38.6
     - 59.1
     - cycle 12

Both are schematic netlists at the typical corner with nominal devices and the testbenches'
input noise, run on 2026-12-21 on the design of this commit: the first in a whole
``signoff run``, the second with ``signoff sim``. Both stay under the model's median for their
case and frequency.
