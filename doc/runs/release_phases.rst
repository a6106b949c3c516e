Amplifier reset released in each phase
======================================

The loop testbench (zero field, plate offsets of +1.0, -0.5, +0.3 and -0.8 mV, the amplifier's
input noise) was run once at the typical corner for each phase in which the logic releases the
amplifier's reset, with ``make release-phases`` on 2026-12-21. Each run builds the logic with
``RELEASE_PHASE`` set, records 32 cycles, and reads the counters back from the DAC's control lines
at clock 12 of every phase. The ripple and offset are those of cycles 25 to 32. Cin keeps a
different share of the plate offset along the chopper sign in each case, so the common level
c1 + c2 locks at a different value, while the ripple stays far inside the 100 uV rows.

.. list-table::
   :header-rows: 1

   * - Release phase
     - Ripple at f_spin (uV)
     - Ripple at 2 f_spin (uV)
     - Offset (uV)
     - Converged by cycle
     - c1 + c2 locked at (LSB)
     - c1, c2, c3 in cycle 32
   * - 1
     - 4.40
     - 2.55
     - 0.69
     - 12
     - 50 (from cycle 20)
     - 29, 21, 11
   * - 2
     - 6.40
     - 24.51
     - 2.32
     - 9
     - 47 (from cycle 21)
     - 28, 19, 11
   * - 3
     - 10.30
     - 6.31
     - 2.15
     - 9
     - 50 (from cycle 23)
     - 29, 21, 11
   * - 4
     - 10.30
     - 8.60
     - 2.15
     - 9
     - 50 (from cycle 23)
     - 29, 21, 11

The plate offsets alone would put c1 at 30, c2 at 22 and c3 at 10. The common level settled by
agreeing decisions and stopped moving at the cycles given, and after it locked the pair and c3
moved by 1 LSB at a time under the two-decision filter. With release in phase 2 the common level
locked 3 LSB lower than in the other cases, and its error shows at 2 f_spin (24.5 uV). The runs
were made with ``signoff sim`` on the schematic netlists, nominal devices, on the design of this
commit.
