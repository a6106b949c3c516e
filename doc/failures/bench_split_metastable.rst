Split testbench past its time-out
=================================

The first CI run stopped the split testbench (plate offsets of +1, -1, 0 and 0 mV) after 30
minutes, while the loop testbench with other offsets finished in 7.

Cause
-----

With the offsets of phases 3 and 4 exactly zero, the nominal circuit is symmetric, so the
comparator's inputs for s2 and s3 are exactly equal until the loops move. The StrongARM then sits
on its metastable point, and ngspice needed about twelve Newton iterations a time point instead
of three. A real comparator would be pushed off that point by its noise, which ngspice's transient
does not have.

Fix
---

Phases 3 and 4 carry plus and minus 1 uV (0.04 LSB), which keeps V_os2 and V_os3 at zero for the
loops and breaks the symmetry. The split testbench then ran in 333 s.

Runs
----

The iteration counts come from 16 us of the split deck that signoff wrote, run with plain ngspice
with both offset sets. The 333 s is the split run of the CI run recorded in "CI time".
