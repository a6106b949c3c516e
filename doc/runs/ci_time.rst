CI time
=======

``.ci/run`` was run once on a fresh clone on 2026-12-20, with an empty HOME, on 8 cores. It
took 1199 s (20 minutes) in all: the build and the 58 tests took under 2 minutes, and
``signoff run`` 1173 s, with the verdict SIGNOFF OPEN. Per run, under that load:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Time of one run
   * - loop (48 cycles)
     - 12
     - 384 to 390 s at tt, up to 461 s at the other corners
   * - split (48 cycles)
     - 1
     - 333 s
   * - track (32 cycles)
     - 4
     - 280 to 321 s
   * - decide
     - 4
     - about 116 s
   * - startup
     - 4
     - about 80 s
   * - edge
     - 4
     - about 52 s
   * - held, stability
     - 16 and 4
     - under 10 s
