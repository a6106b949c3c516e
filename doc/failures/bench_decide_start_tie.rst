Decision testbench: the start-up tie shorted the phase value
============================================================

The first cut of the decide testbench that runs each case from its own operating point gave
wrong s1 decisions in the first counted cycle of cases 3, 4 and 7 (the 40 mT cases and the
small-d case). Once its s3 share was right as well, case 3 also gave a wrong s3 in that cycle.

Cause
-----

That cut kept the tie of the offset testbench, with pre and share0 high through the operating
point so that the comparator inputs have a DC path. share0 joins A1p and A2n to CMPP and A1n and A2p to
CMPN, and pre joins CMPP to CMPN. With every copy tracking, that is a path of a few switches
between AMPP and AMPN, and it shorts most of the stand-in's differential. At the operating point
of case 3, where V1 is 405 mV, the amplifier node held 18 mV, the pins 18 mV and A1 9 mV. A1
kept that value into the first decision, and the pins carried it into V2 as phase memory, about
35 mV low on A2 and B2. The offset testbench holds zero at its operating point, so there the
tie does no harm.

Fix
---

The decide testbench closes no share at the operating point. It holds CMPP and CMPN at 0.6 V by
.ic instead, and every copy and both pins start at V1 of the case. All 56 decisions are right at
tt, ss_cold, ss_hot and ff_hot.

Runs
----

``signoff sim signoff/tarn_spin.toml decide --corner tt`` with the first cut. Case 3 was then run
alone from the deck that signoff wrote, under the same ngspice start-up file, with the amplifier
node, A1, B3 and the pins written out. Those decks are not kept.
