Offset testbench: false decision offsets from the solver and the phase memory
=============================================================================

The first cut of the offset testbench gave a decision offset of 1.4 to 15 uV over the ten
mismatch samples at tt, two of them over the 10 uV row. The figures did not hang together. In
sample 3 the pair search gave the same threshold in both swap states while the quad search gave
thresholds 6.3 mV apart, although both see the same preamp.

Cause
-----

Two errors of the simulation and one of the testbench added up. None of them is in the circuit.

- With the trapezoidal rule at a maximum step of 10 ns, the decisions in a sweep of the held
  difference in 0.1 mV steps were not monotonic.
- With reltol=1e-3 ngspice accepts an error of about 1.8 mV on the latch's 1.8 V nodes. That is
  more than the imbalance that an input near the threshold makes when regeneration starts. With
  gear integration and reltol=1e-3, both thresholds of one sample moved by more than 0.5 mV of
  held difference, while the shared difference itself stayed within 0.4 uV.
- Each held value keeps about a tenth of the step from the phase before, because the pins rejoin
  the amplifier at clock 12 still holding that phase (see "Demodulator: phase memory couples the
  decisions"). The first cut searched the pair and the quad threshold in the same cycle, with
  phase values set by both, so each search moved the other's threshold.

Fix
---

The testbench uses gear integration and reltol=1e-4. A sweep of one sample then gave the same
thresholds within the 0.1 mV step, and the same shared difference within 0.4 uV, as maximum steps
of 2 ns and of 1 ns with reltol=1e-5. The pair and quad thresholds are now searched in separate
runs, each from an operating point in which every copy and both pins hold zero, so one search
cannot move another, and the phase memory is only a gain on the value under test (see "Decision
testbenches over their CPU budget"). The ten samples at tt now give 0 to 0.5 uV, and the nominal
circuit gives 0.25 uV, which is one step of the search.

The decision testbench moved to the same solver settings. Its run at tt went from about 150 s to
about 80 s, because it no longer needs a 0.5 ns step.

Runs
----

``signoff sim signoff/tarn_spin.toml offset --corner tt`` before and after the fix. The sweeps
ran on a copy of the run folder of tt sample 1, with the control block replaced, under the same
ngspice start-up file that signoff writes. Those decks are not kept.
