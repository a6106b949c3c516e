Sign-off run over its CPU cap with noise and the moving field
=============================================================

The first side-by-side run against the first circuit, with the noise, the moving-field testbench
and the decision-offset testbench in, gave a CPU ratio of 0.476 for the whole sign-off run, over
the 0.45 cap, though one loop run at tt was under 0.3 of the first circuit's.

Cause
-----

The two new testbenches added 894 s of the 4677 s of run time (the moving-field run 313 s, the
forty decision-offset runs 581 s). The track testbench still recorded a fixed 24 cycles, and the
loop testbenches looked first at cycle 20 though most of their runs had settled by cycle 8.

Fix
---

The track testbench ends, like the loop and split testbenches, eight cycles after the loops
have settled, and all three look first at cycle 16. The second side-by-side run gave 0.398.

Runs
----

Both pairs are in "CI time" (the first against commit f3ada9b, the second against 89cb317).
