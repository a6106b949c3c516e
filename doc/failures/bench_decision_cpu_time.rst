Decision testbenches over their CPU budget
==========================================

One run of the offset testbench cost 62 to 86 s of CPU, and the row decision_offset runs it for
ten samples at four corners. One run of the decide testbench cost about 90 s at each of four
corners. Together that was about 53 core-minutes, where the sign-off budget leaves them about
12.

Cause
-----

The cost follows the time points, not the simulated time. One step of the old offset search, a
17.25 us transient, took 5943 time points at about 3.3 Newton iterations each, with three
quarters of the CPU time in device evaluation. Every control edge cost 30 to 40 points while the
step size grew back after its breakpoint, and every decision about 250 (pre 39, share 50, the
latch about 100 and its reset 65). To measure four decisions, a step made twelve and tracked
sixteen windows, and the search took eight steps. The decide testbench tracked 192 windows and
made 120 decisions, of which it counted 96.

The operating point costs about 110 iterations, under a tenth of a run of one decision, so a new
run is the cheapest way to put every held node back to a known value. alterparam and reset
re-parse the netlist, about 0.3 s a run, while alter does not.

Fix
---

The offset testbench makes each decision a run of its own, 13.5 clocks long. Every copy and both
pins hold zero at the operating point, the copies of one phase go on tracking and see the value
under test from clock 1.5, the pins rejoin four clocks later as in the logic, and the hold at
clock 9 is followed by that decision's own pre, share and latch. Each kind searches its first
swap state over the whole span, and the second one within four steps of the mirror of the first
threshold, falling back to the whole span if that misses. A run takes 23 decisions of 0.84 us
each instead of eight steps of 17.25 us, and all 40 runs of the row took 496 s of CPU. The pair
span grew to 25.6 mV, because 12.8 mV reached only 2.0 mV at the preamp gates at ff_hot, about
four sigma of the preamp's offset.

The decide testbench runs each case from an operating point in which every copy and both pins
hold V1, tracks phases 2 to 4 once, and then decides in the plans PAIRS, COMMON and PAIRS (phase 1
only) or DIFFERENCE. That is 56 decisions, every one counted, in 92.5 us of simulated time
instead of 192.5 us. The chopper flip at the start of each phase was left out of the stand-in.
With it, hold_droop_uv read 0.5 instead of 0.4 uV at ff_hot and every other figure was the same.

Both testbenches use KLU and keep gear integration, reltol=1e-4 and a 10 ns maximum step. We
tried the others on nominal devices in the offset testbench. reltol=2e-4 gave the same
thresholds at tt, ss_hot and ff_hot, 3e-4 moved one at ss_hot by a step, 5e-4 moved the pair
thresholds at ff_hot by 0.6 mV and 1e-3 the quad thresholds at tt by 0.8 mV. reltol=1e-3 with
trtol=0.7 took as many time points as reltol=1e-4, so the points are set by the truncation
error and not by Newton. A 20 ns maximum step moved one threshold of tt sample 2 by a step, and
hold_error_pct of the decide testbench from 13.76 to 13.62 %.

The CPU time of one run, old and new decks side by side on the same machine under the same load:

.. list-table::
   :header-rows: 1

   * - Run
     - Old deck
     - New deck
   * - offset, tt sample 1
     - 81.9 s
     - 14.2 s
   * - offset, ff_hot sample 1
     - 62.9 s
     - 12.5 s
   * - decide, tt
     - 93.5 s
     - 41.5 s
   * - decide, ff_hot
     - 92.5 s
     - 42.4 s

The new offset testbench gives the same figure as the old one within 0.5 uV in all 40 runs, and
every run within 0.75 uV. The decide testbench makes no wrong decision at the four corners. Its
smallest comparator input, hold step and hold error agree with the old ones within 0.1 %, and
its supply reads 1 uA less at tt and within 0.1 uA elsewhere (see "Decision testbenches: the SR
latch started half-way"). hold_droop_uv reads 0.3 to 0.4 uV at every corner, where the old
testbench read 1.0 uV at ff_hot. That old maximum came from the one hold that spanned the 0.8 V
field step between the two 40 mT cases, which the new testbench no longer has.

Runs
----

The CPU times are the user times of ``/usr/bin/time -v`` around plain ngspice on the decks that
``signoff sim signoff/tarn_spin.toml offset`` and ``decide`` wrote, with SPICE_USERINIT_DIR set
to the run's spice folder, old and new started together. The point counts come from ``rusage
all`` after single transients of those decks, and the solver trials from the offset deck that
signoff wrote for the nominal devices of the decide testbench at each corner. The figures are
from ``signoff sim`` of both testbenches at tt, ss_cold, ss_hot and ff_hot with the old and new
decks. The 496 s is the user time of ``/usr/bin/time -v`` around ``signoff sim`` of the offset
row with ``-j 3``.
