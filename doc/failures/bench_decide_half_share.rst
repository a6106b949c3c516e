Decision testbench: an s3 decision on two of its four copies
=============================================================

The same first cut of the per-case decide testbench gave wrong s3 decisions in cycle 1 of cases
1, 2 and 5. In the written waveforms B1 and B4 moved to the comparator inputs during the share,
while B2 and B3 kept their held values.

Cause
-----

The share4 source of that cut carried only the pulse that the DIFFERENCE cases add in cycle 3,
and not the s3 pulse of cycle 1. The comparator still decided, on V1 - V4 alone, which is
2 V_os3 + V_os1 + V_os2. In cases 1, 2 and 5 the offsets of the pair outweigh 2 V_os3, so the
sign turned, and in the other cases it happened to agree. Nothing in the figures except the
wrong count showed that half the share was missing.

Fix
---

share4 carries the s3 pulse of cycle 1, with the DIFFERENCE pulse added in series for the cases
that use it. Every control of one PAIRS case and one DIFFERENCE case was then written out and
checked edge by edge against the schedule in the deck's header.

Runs
----

``signoff sim signoff/tarn_spin.toml decide --corner tt`` with that cut, and case 1 run alone
from the deck that signoff wrote, with the B copies and the comparator inputs written out.
