Decision testbenches: the SR latch started half-way
===================================================

The per-case decide testbench read comparator_supply_ua = 74.1 uA at tt, where the old testbench
read 62.1 uA. In the offset testbench with one decision per run, the pair threshold of tt sample
2 in the swapped state came out one step apart (-2.85 and -2.75 mV) between runs that differed
only in how the SR latch started.

Cause
-----

At the operating point the StrongARM is in reset, so neither input of the SR latch is active,
and the latch can sit on its metastable point. It did at tt (q = qb = 0.86 V), while at the
other three corners the operating point happened to land on a stable state. Half-way it draws
about 45 uA through both gates until the first decision sets it. In the old decide testbench that
lasted 4 us of a 192.5 us run, and in the new one 3.2 us of each 11.6 us run. The first decision
also has to pull the latch off that point, and in the offset testbench, where every decision is
the first of its run, that moved one threshold.

.nodeset on q and qb did not help, because ngspice still converged to the metastable point. .ic
does.

Fix
---

Both testbenches set q low and qb high by .ic. The decide testbench now reads 61.1 uA at tt,
against 62.1 uA before, which held about 1 uA of the half-way start. With q set low or set high
the offset testbench gave the same four thresholds in samples 1 and 2 at tt, so the state that
the last decision leaves in the SR latch does not move the next one.

Runs
----

The supply figures are from ``signoff sim signoff/tarn_spin.toml decide --corner tt`` with the old
and new decks, and the comparator current before the first decision from the deck that signoff
wrote, run with plain ngspice under the same start-up file. The thresholds are from the offset
decks that signoff wrote for tt samples 1 and 2, run with each .ic and without.
