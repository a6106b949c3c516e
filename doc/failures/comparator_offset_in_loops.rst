Comparator offset moved the nulls of all three loops
=====================================================

Mismatch sample 3 of the loop testbench at tt gave 44.6 uV of ripple at f_spin and 22.5 uV at
2 f_spin, against 13 to 15 uV and 6 to 14 uV in the other two samples. From the lock on, c1 and
c2 never moved again and c3 toggled between 11 and 12, where the plate offsets alone put it at 10.

Cause
-----

The held copies that the comparator decides on carried the same residual as the output pins.
Over cycles 41 to 48 they showed V_os1 = -33 uV, V_os2 = -17 uV and V_os3 = -32 uV (the pins
-29, -16 and -31 uV), and the copies did not droop between hold and decision. Yet s3 toggled
with V_os3 between -44 and -20 uV, the two states of c3, so the comparator's threshold for s3
sat about 32 uV off the null. Through the sharing, a held V_os3 reaches the preamp at 0.58 times
its value at the amplifier output (0.40 for a held V_os1, both measured by the decision-offset
testbench at tt), so that threshold is a decision offset of 1.2 to 2.6 mV at the preamp gates.
That is beyond the 0.05 to 0.85 mV of preamp offset that the testbench finds over forty samples
of the present comparator, and we did not split it between the preamp, the latch and the share
switches of that sample. Nothing in the old decision path averaged it. The same offset shifted s1 and s2 alike: both
stayed positive, so the locked pair, which moves only when s1 and s2 differ, never moved, and the
common level c1 + c2 had been frozen about 2 LSB (50 uV) off its null. The 44.6 uV at f_spin is
loop 3's shifted null (sqrt(2) times 32 uV), and the 22.5 uV at 2 f_spin is the common level's
error, (V_os1 + V_os2)/2.

Fix
---

The comparator's input polarity is now swapped every second cycle and the logic inverts the
swapped decisions, so the offset enters half the decisions with each sign and cancels in the
loops' average. The decision-offset testbench measures what is left, referred to the amplifier
input, for ten mismatch samples at every corner (the row decision_offset).

Runs
----

The counters, held copies and pin values are from sample 3 of the loop testbench at tt of the
design before the swap, rerun in ngspice from the deck that signoff wrote, with the DAC lines and
the sixteen hold capacitors saved as well. Samples 1 and 2 of the same run ended with c1 + c2 at
53 and 51 and c3 toggling between 10 and 11.
