OTA open-loop gain of 63 dB in the first ccia
==============================================

The first OTA had an input pair and cascodes of L=0.5 and a folding node near 0.22 V. Its
differential gain was 63 dB at tt, so with a feedback factor near 0.008 the closed-loop gain
came out at 93 instead of 100, far outside the 1.5% share of the gain budget.

Cause
-----

The folding nodes were loaded by about 250 uS: 170 uS from the pair (L=0.5 at 300 uA) and
80 uS from the sinks, whose 0.22 V of drain voltage left them at the edge of saturation. An
NMOS cascode of L=0.5 has an intrinsic gain near 80, so the NMOS side of the output stayed
under 0.4 Mohm.

Fix
---

The pair went to L=1 (gds down by three at the same W), the cascodes to L=2, and the cascode
gates are now set by replicas over a resistor, so the folding nodes sit at 0.28 to 0.33 V at
every corner. The gain is now 69 to 74 dB over the corners, which leaves a closed-loop gain of
95.6 (ff_hot) to 97.9 (ss_cold) V/V in the held testbench. That meets the gain row but not
the 80 dB of the budget; the remaining lever is the sinks' output resistance (L=8 gains
about 1.5 dB at four times the area).

Runs
----

The gains are gain_10k of ``signoff sim signoff/tarn_spin.toml held --corner C`` on the netlist of that time. The open-loop gains come from an AC run of the OTA alone in a scratch deck that the project does not keep.
