Comparator: each decision still carries the offset
==================================================

With the input chopper in place, the decision testbench passed on nominal devices at tt, but
mismatch sample 1 gave 6 wrong decisions of 96. All six were common terms, common-F and
common-R in the 40 mT cases and in the case after a large s3, with (V_os1 + V_os2)/2 of 1.25 mV
(half an LSB). Each was wrong in the one swap state whose comparator offset opposed it.

Cause
-----

The swap does not remove the comparator's offset from a decision. It turns the offset over every
second cycle, so the loops see it as a square wave that their counters average. Each single
decision still carries the full preamp and latch offset, 0.05 to 0.7 mV at the preamp gates
over the ten samples of the offset testbench at tt. A half-LSB common term reaches the gates as
about 0.6 mV once the phase memory has taken its share, so a sample near the top of that range
turns it over in one swap state. One sigma of preamp offset, 0.5 mV over a sharing of 0.4, is
about 1.2 mV of V_os at the amplifier output, or half an LSB.

Fix
---

The circuit is unchanged. The preamp pair already has about the size that gives the smallest
offset at the amplifier input, because that offset goes as (C + Cg)/sqrt(Cg), where Cg is the
capacitance on the gate side and C the held capacitance and wiring that it shares with. That is
least at Cg = C, which is 1.1 pF for a two-value decision and 2.1 pF for a four-value one. The
measured sharing puts Cg near 1.4 pF, within 2% of the least offset for both.

The first cut of the testbench had made the common and difference terms only half an LSB of
their own V_os, (V_os1 + V_os2)/2 and (V_os1 - V_os2)/2. They are now one LSB, like the other
small decisions. The three samples at tt then give no wrong decision, and the smallest input
at the preamp is 0.80 mV.

Runs
----

``signoff sim signoff/tarn_spin.toml decide --corner tt --samples 3`` with both sets of cases.
The range of offsets is the preamp_offset_mv figure of ``signoff sim signoff/tarn_spin.toml
offset --corner tt``.
