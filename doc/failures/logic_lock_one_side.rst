Start-up lock froze a common error
==================================

One mismatch sample of the loop testbench at the typical corner gave 44.6 uV of ripple at
f_spin, against 13 to 20 uV for the others. Its loops 1 and 2 had locked with both counters one
LSB below their targets, so c1 + c2 was frozen 2 LSB short and the pair never moved again.

Cause
-----

The lock came a fixed four cycles after both steps reached 1 LSB. In that cycle the two loops
were dithering on the same side of their targets, so s1 = s2, and after the lock a pair moves
only when its decisions differ. The frozen common level then left up to 2 LSB (50 uV) along the
chopper sign.

Fix
---

The lock also waits for a cycle in which s1 and s2 differ. The counters then straddle their
targets and the frozen level is within 1 LSB. The logic's reference model and the lock case
table (tests/cases/lock_decisions.txt) follow the new rule, and the loops keep counting on their
own while the lock waits.

Runs
----

The 44.6 uV is sample 3 of the loop testbench at tt in ``signoff run``, which the new rule did not change (the CI run recorded in "CI time" gives the same figure). The cause of that sample's frozen error is the comparator's offset (see "Comparator offset moved the nulls of all three loops").
