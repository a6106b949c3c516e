Comparator: the offset of each decision left the loops a dead band
==================================================================

Symptom
-------

The whole circuit at ff_hot with nominal devices, no input noise and a DC source in series with
the gate of the preamp device XMPP (the gate-offset testbench) missed the ripple at f_spin and
the convergence rows at 3 sigma of the comparator's own spread:

.. list-table::
   :header-rows: 1

   * - Gate source
     - Plate offsets (mV)
     - Ripple at f_spin
     - Ripple at 2 f_spin
     - Convergence
   * - -5.67 mV
     - +0.85, -0.70, +0.05, -0.20
     - 162.4 uV
     - 24.9 uV
     - none in 48 cycles
   * - +5.67 mV
     - -0.60, +1.00, +0.08, -0.48
     - 126.9 uV
     - 19.8 uV
     - none in 48 cycles

The counters stopped early and never moved again. Over 20 mismatch samples at ff_hot the
offset testbench put the comparator's offset at its inputs at 1.54 mV rms in 19 of them, and the
twentieth lay beyond the testbench's reach of about 4.8 mV, so 3 sigma of the spread was about
5.7 mV. The loop testbench had passed, because its three samples happen to carry small
comparator offsets, and the decision-offset row had passed, because it averages the two swap
states.

Cause
-----

The swap turns the comparator's offset over every second cycle, so its mean cancels, but each
decision still carries all of it. While a loop's residual lies within plus or minus that offset,
referred to the held values, its decisions follow the swap and not the residual. After the lock
loops 1 and 2 move only when s1 and s2 differ, and two decisions that follow the swap are alike,
so the pair stops wherever it enters the band. Loop 3 and the common level see decisions that
alternate with the swap, which the settling stage reads as reversals and the two-decision filter
nets to nothing. For a decision on two held values the band is about 27 uV of V_os1 for each mV
at the comparator inputs at ff_hot, so 5.67 mV left 6 LSB.

Most of the offset was the latch's. Each device's threshold was shifted in turn in the
comparator alone, and its share of the offset is that sensitivity times the kit's mismatch for
its area. At ff_hot the latch's minimum-size NMOS regeneration pair XML5 and XML6 (4/0.15) alone
gave 1.33 mV sigma at the comparator inputs, against 0.58 mV for the preamp pair, because a
PMOS latch pair with over 1 V of gate drive has a gain near one before its NMOS pair turns on,
and a preamp gain of 6.6 left the latch's whole offset at 1.52 mV.

Fix
---

The preamp has a second stage, a low-threshold PMOS pair of 96/1 with the first stage's 25 kohm
loads and its own 40 uA tail. It divides every latch contribution by a further 6.4 to 8.6, so
the estimate at ff_hot is 0.69 mV sigma at the comparator inputs, of which 0.58 mV is the first
stage's pair, and the 20 samples measure 0.48 mV. The comparator draws 40 uA more. The
gate-offset rows now run at plus and minus 2.1 mV, 3 sigma of the estimate, and meet every row
(see "Comparator" in the design notes).

The figures of the symptom come from a plate set whose o3 is 0.05 mV. With o3 exactly zero each
time point took about twelve Newton iterations instead of three and the run took four times as
long, as in "Split testbench past its time-out".

Runs
----

``signoff sim signoff/tarn_spin.toml gate_offset --corner ff_hot`` on the design before the fix,
and ``offset --corner ff_hot --samples 20`` for the spread. The sensitivities come from a scratch
deck of the comparator alone that the project does not keep. It drives CMPP and CMPN through
5 kohm with 1 pF on each, fires the latch once, and finds the threshold by bisection to 1 uV, with
each device's ``delvto`` raised by 5 mV (each load resistor by 1 %) in turn, at the four sign-off
corners with nominal devices.
