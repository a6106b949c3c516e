CI time
=======

The sign-off's cost is measured against the first circuit, commit 3815de2, side by side on one
machine of 8 cores on 2026-12-21. Each commit sat in its own fresh clone, built with ``make all``,
and both runs were started at the same moment under ``/usr/bin/time``, each with ``-j 4``, so
that the two shared the machine alike. CPU time is the user and system time of signoff and every
run that it started. The times of single runs come from their run folders, from the command
file to the last file written; ngspice runs on one thread, so on a machine with no more runs than
cores they equal the run's CPU time to within a few percent.

Loop testbench at tt
--------------------

``signoff sim signoff/tarn_spin.toml loop --corner tt -j 3`` in both clones, started together: the
three mismatch samples of the typical corner.

.. list-table::
   :header-rows: 1

   * - Commit
     - CPU time, three runs
     - Each run
   * - 3815de2 (48 cycles, no noise)
     - 1724 s
     - 603, 596 and 592 s
   * - 89cb317 (until settled, with noise)
     - 472 s
     - 189, 160 and 163 s (ended at cycles 20, 16 and 16)
   * - ratio
     - 0.27
     -

Whole sign-off run
------------------

``signoff run signoff/tarn_spin.toml -j 4`` in both clones, started together. Both gave SIGNOFF
OPEN with only the pending rows failing.

.. list-table::
   :header-rows: 1

   * - Pair
     - 3815de2: CPU time (wall)
     - Newer commit: CPU time (wall)
     - Ratio
   * - first, against f3ada9b
     - 9782 s (45.8 min)
     - 4651 s (22.4 min)
     - 0.476
   * - second, against 89cb317
     - 9816 s (46.6 min)
     - 3907 s (18.9 min)
     - 0.398

The first pair missed the 0.45 cap. Between the two, the track testbench got the same settled
record as the loop testbenches (it had run a fixed 24 cycles), and all three now look first at
cycle 16 rather than 20, so that a run whose loops settle by cycle 8 ends there. The two runs of
3815de2 differ by 0.4 %. Run times of the second pair, summed for each testbench:

.. list-table::
   :header-rows: 1

   * - Testbench
     - 3815de2: runs, summed time
     - 89cb317: runs, summed time
   * - loop
     - 12, 6757 s (482 to 646 s a run)
     - 12, 1763 s (111 to 194 s a run)
   * - track
     - 4, 1442 s
     - 4, 570 s
   * - split
     - 1, 487 s
     - 1, 201 s
   * - field (moving field, new)
     - none
     - 1, 265 s
   * - offset (decision offset, new)
     - none
     - 40, 507 s
   * - decide
     - 4, 570 s
     - 4, 184 s
   * - startup
     - 4, 395 s
     - 4, 160 s
   * - edge
     - 4, 208 s
     - 4, 199 s
   * - held and stability
     - 16 and 4, 76 s
     - 16 and 4, 85 s
   * - all
     - 9935 s
     - 3933 s

On 2 cores
----------

signoff keeps one run on each core, so on 2 cores the sign-off run takes about half its CPU time:
33 minutes on this machine for commit 89cb317, where the build and the tests add about 2. The review machine spent
352 core-minutes of user time on the CI of 3815de2, about 2.2 times the 162 minutes of user time
of its sign-off run here, which put commit 89cb317 at about 70 minutes on 2 cores of that machine
and 98 minutes on a machine three times slower than this one. The longest single run, the moving-field testbench, takes 265 s here, 13 minutes at
three times slower, against signoff's 30-minute time-out; the whole-circuit testbenches have
``minutes = 45``.

Figures with ngspice's truncation tolerance
-------------------------------------------

XSPICE sets ``xtrtol`` to 1 in any deck with code models; the sign-off sets ngspice's own 7. The
fixed-length variants of the loop and track testbenches ran at tt with nominal devices and noise
under both settings on 2026-12-21: ``make release-phases`` (release in phase 1, 32 cycles,
figures over cycles 25 to 32) and ``make skew`` (as built, 24 cycles, figures over cycles 17 to 24)
with ``benches/variants/variants.toml``, and the same two through ``signoff sim`` with a copy of it
whose ``init`` set ``xtrtol=1``.

.. list-table::
   :header-rows: 1

   * - Figure
     - xtrtol = 1
     - xtrtol = 7
     - Difference
   * - loop, ripple at f_spin
     - 4.417 uV
     - 4.404 uV
     - 0.013 uV
   * - loop, ripple at 2 f_spin
     - 2.659 uV
     - 2.551 uV
     - 0.108 uV
   * - track, larger ripple line
     - 20.704 uV
     - 21.062 uV
     - 0.358 uV
   * - track, gain
     - 100.185 V/V
     - 100.186 V/V
     - 0.001 %

They agree within the 2 uV and 0.2 % that a setting that cuts time points must keep.

With the drawn amplifier
------------------------

Once the amplifier was drawn, every testbench that holds it simulated its extracted netlist, and
the offset testbench's quad searches gained one step. Two more pairs were run in the same way on
2026-12-21, with fresh clones of 3815de2 and of the new design.

.. list-table::
   :header-rows: 1

   * - Pair
     - 3815de2: CPU time (wall)
     - Newer commit: CPU time (wall)
     - Ratio
   * - third, against bf3bc16
     - 8372 s (39.0 min)
     - 4671 s (20.0 min)
     - 0.558
   * - fourth, against the commit before this one
     - 9286 s (43.7 min)
     - 3821 s (16.5 min)
     - 0.412

The third pair missed the 0.5 cap. Between the two, the reduction of the extracted netlist
dropped the seven shorted dummies, which Magic had given the whole shared diffusion of their rows
(``layout/merge.py`` moves it to a device on the same net). That saves about 6 % of a loop run,
measured on single runs at tt, so most of the difference between the pairs is the machine's own
spread: the old commit's loop runs took 6402 s in the third pair and 6089 s in the fourth, the new
ones 2152 s and 1476 s. A single loop run at tt with nominal devices, started beside the same run
on the schematic netlists, took 7 to 30 % longer on the extracted netlist in five such pairs.
Run times of the fourth pair, summed for each testbench:

.. list-table::
   :header-rows: 1

   * - Testbench
     - 3815de2: runs, summed time
     - new: runs, summed time
   * - loop
     - 12, 6089 s
     - 12, 1476 s
   * - track
     - 4, 1508 s
     - 4, 504 s
   * - split
     - 1, 511 s
     - 1, 145 s
   * - field
     - none
     - 1, 294 s
   * - offset
     - none
     - 40, 592 s
   * - decide
     - 4, 521 s
     - 4, 192 s
   * - startup
     - 4, 321 s
     - 4, 167 s
   * - edge
     - 4, 309 s
     - 4, 185 s
   * - held and stability
     - 16 and 4, 70 s
     - 16 and 4, 83 s
   * - all
     - 9329 s
     - 3639 s

The planted fault's rerun (the startup testbench at four corners) took 60 s of the new run's wall
time. The longest single run was the moving-field testbench at 294 s, far inside half of its time-out
(45 minutes, as for every whole-circuit testbench) on this machine, and 15 minutes at three
times slower. The drawn core's own configuration,
``signoff/ccia.toml``, takes about 100 s of CPU time (both DRCs, LVS, extraction, the core
testbench at four corners and the planted layout fault).

On 2 cores the two sign-off runs of the fourth pair's design take about (3821 + 100) / 2 s, 33
minutes here, and the build (with ``make layout``) and the tests about 2 more. At three times
slower that is about 105 minutes, under the 120 minutes that a landing may take, and about 75
minutes on 2 cores of the review machine (2.2 times slower, as above). On a machine three times
slower every run stays under 15 minutes, the moving-field run being the longest.

With the gate-offset testbench
------------------------------

The gate-offset rows add two whole-circuit runs at ff_hot, and the comparator gained its second
preamp stage. A fifth pair ran on 2026-12-22 on another machine of 8 cores, in the same way,
with fresh clones of 3815de2 and of the commit "Comparator: a second preamp stage divides the
latch's offset". This machine is slower than the one of the earlier pairs: 3815de2's own
sign-off took 2.2 to 2.5 times as long as there. Once the new run had finished, the old one
shared the machine with ``make crossings`` and the schematic runs of the README, so the machine
stayed about as busy as before. Both gave SIGNOFF OPEN with only the pending rows failing.

.. list-table::
   :header-rows: 1

   * - Pair
     - 3815de2: CPU time (wall)
     - Newer commit: CPU time (wall)
     - Ratio
   * - fifth
     - 21039 s (97.9 min)
     - 10013 s (42.5 min)
     - 0.476

Run times of the fifth pair, summed for each testbench:

.. list-table::
   :header-rows: 1

   * - Testbench
     - 3815de2: runs, summed time
     - new: runs, summed time
   * - loop
     - 12, 13837 s
     - 12, 4193 s
   * - track
     - 4, 3553 s
     - 4, 1312 s
   * - split
     - 1, 1038 s
     - 1, 378 s
   * - field
     - none
     - 1, 581 s
   * - gate_offset (new)
     - none
     - 2, 709 s
   * - offset
     - none
     - 40, 1038 s
   * - decide
     - 4, 924 s
     - 4, 347 s
   * - startup
     - 4, 948 s
     - 4, 451 s
   * - edge
     - 4, 640 s
     - 4, 418 s
   * - held and stability
     - 16 and 4, 178 s
     - 16 and 4, 217 s
   * - all
     - 21118 s
     - 9644 s

The ratio is under the 0.5 that the design review allows after extraction, and the gate-offset
runs are 7 % of the new run. On 2 cores of this machine the sign-off takes about 10013 / 2 s,
83 minutes, with the drawn core's configuration and the build and tests a few more, so about
90 minutes. This machine's 3815de2 run (351 core-minutes) is close to the review machine's
372, which puts the new commit near 177 core-minutes there, about 95 minutes on 2 cores with the
rest. A machine three times slower than the one of the earlier pairs is about 1.3 times slower
than this one, which gives about 115 minutes, close to the 120 minutes that a landing may take.
The longest single run was the moving-field testbench at 581 s here, against its time-out of
45 minutes.
