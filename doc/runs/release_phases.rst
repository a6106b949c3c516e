Amplifier reset released in each phase
======================================

The loop testbench (zero field, plate offsets of +1.0, -0.5, +0.3 and -0.8 mV) was run once at
the typical corner for each phase in which the logic releases the amplifier's reset, with
``make release-phases``. Each run builds the logic with ``RELEASE_PHASE`` set and reads the
counters back from the DAC's control lines at clock 12 of every phase. Cin keeps a different
share of the plate offset along the chopper sign in each case, so the frozen common level
c1 + c2 differs, while the ripple stays far inside the 100 uV rows.

.. list-table::
   :header-rows: 1

   * - Release phase
     - Ripple at f_spin (uV)
     - Ripple at 2 f_spin (uV)
     - Offset (uV)
     - Converged by cycle
     - c1 + c2 frozen at (LSB)
     - c1, c2, c3 in cycle 48
   * - 1
     - 14.9
     - 6.2
     - 0.005
     - 8
     - 51 (from cycle 10)
     - 30, 21, 10
   * - 2
     - 16.3
     - 7.4
     - 0.001
     - 9
     - 49 (from cycle 16)
     - 28, 21, 9
   * - 3
     - 14.9
     - 2.1
     - 0.003
     - 9
     - 51 (from cycle 11)
     - 29, 22, 11
   * - 4
     - 14.9
     - 1.6
     - 0.002
     - 9
     - 51 (from cycle 11)
     - 29, 22, 11

The offsets alone would settle at c1 = 30, c2 = 22 and c3 = 10. With release in phase 2 the
pair counted on its own until cycle 15, because the fourth cycle with both steps at 1 LSB had
s1 = s2 and the lock waits for opposite decisions; c1 + c2 was 51 for that one cycle. The runs
were made on the design of this commit, schematic netlists, nominal devices.
