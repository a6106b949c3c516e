Loop testbench over its CPU budget
==================================

The first whole-circuit transient ran 20 us in 100 s, which puts the 48-cycle loop testbench
near 16 minutes on one thread against a budget of 8.

Cause
-----

Most time points sat on the clock edges. The testbench drove the clock pin through 50 ohm into
50 fF, a node with a 2.5 ps time constant that the truncation error control followed at every
edge, and the default maximum step equalled the 2 ns print step between edges.

Fix
---

The clock pin has no capacitance of its own in the testbenches (the bridge draws none), its
edges are 2 ns, transients use KLU and a maximum step of 10 ns, and the DAC's sign select moved
to one switch pair for each array (24 fewer transistors). The loop testbench now takes about
7 minutes a run on a loaded machine.

Runs
----

The 100 s for 20 us is a plain ngspice run of the track deck that signoff wrote, cut to 20 us. The times after the fix are those of the CI run recorded in "CI time".
