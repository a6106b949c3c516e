Closed-loop gain under the row at ff_hot
========================================

The ccia's gain is Cin of 100 units over Cf of one unit, less what the OTA's finite gain takes
through a feedback factor near 1/125. With the first folded cascode the track testbench gave
92.9 V/V at ff_hot against a row of 94 to 106, and the held testbench gave 93.9 V/V there and
95.8 to 97.8 V/V at the other corners.

Cause
-----

The OTA's DC gain was 66 dB at ff_hot and 69 to 72 dB elsewhere, well short of the 80 dB in the
gain-error budget. The NMOS side set the output resistance. Each folding node sees the output
conductance of the pair and of the sinks, about 105 uS at tt, and the NMOS cascodes had only
0.2 V across them, which left them an intrinsic gain of 45 (ff_hot) to 110 (ss_cold). The NMOS
side came to 0.44 to 1.0 Mohm. The top sources were close to triode as well, with 0.27 V across
them and an intrinsic gain of 8 at ff_hot.

Fix
---

The NMOS cascodes are now regulated. A three-input PMOS pair compares each folding node with NCS
and drives that side's cascode gate through a 5 uA NMOS load, which multiplies the NMOS side's
output resistance by the pair's gain of 60 to 100. The third input sits on NCS and holds the
common mode of both folding nodes. The six devices take 15 uA, and the ccia draws 1.135 mA at tt.

The boost amplifier must invert, so its input is a PMOS gate on the folding node. We first used a
common-gate NMOS with its source on the folding node and its gate on VCN. That stage does not
invert, so it closed a positive loop, and at ff_hot the operating point latched with the folding
nodes at VSS and the outputs at VDD. The inputs are regular-threshold PMOS, so their common
source sits 0.9 to 1.15 V above the folding nodes and at least 0.24 V above the cascode gates at
every corner. Its current source still keeps 0.24 V at ss_cold.

Three sizes changed around the boost:

- XRN is 18.5 um instead of 26.5 um, so NCS and the folding nodes sit at 0.23 to 0.27 V instead of
  0.35 to 0.42 V. The NMOS cascodes now stay saturated with the outputs 0.2 V either side of the
  common mode at ss_cold (65 mV above Vdsat at the low output), while before they left
  saturation near 0.16 V.
- XRP is 45 um instead of 26.5 um, which gives the top sources 0.45 to 0.54 V and an intrinsic
  gain of 67 to 120. The PMOS side is not boosted and now has the lower output resistance.
- The NMOS cascodes are L=1, W=100 instead of L=2, W=160. Their gate capacitance is 0.5 pF
  instead of 1.6 pF, so the boost loop crosses at 36 to 62 MHz.

Results
-------

OTA DC gain (the differential loop gain of the stability testbench at 1 Hz, where the
pseudo-resistors make the feedback factor 1), held gain and phase margins, nominal devices. The
boost loop is broken at the cascode gates with a Middlebrook probe while the main loops are
closed, and the smaller margin of the two loads is given.

========= ====== ====== ======== ======== ====== ====== ======== ========
\         OTA gain (dB) gain_10k (V/V)    margin (deg)  boost margin (deg)
--------- ------------- ----------------- ------------- -----------------
Corner    before now    before   now      DM     CM     DM       CM
========= ====== ====== ======== ======== ====== ====== ======== ========
tt        70.8   97.8   96.96    99.68    94.5   65.3   56.2     74.0
ss_cold   72.0   97.4   97.78    99.68    95.8   64.3   53.7     74.2
ss_hot    69.1   95.0   95.76    99.54    96.9   66.0   57.7     73.2
ff_hot    66.2   96.0   93.91    99.58    94.1   61.8   60.0     73.3
========= ====== ====== ======== ======== ====== ====== ======== ========

The track testbench now gives 99.5 V/V at ff_hot. The noise at tt is 17.2 nV/rtHz (17.5 before),
the output common mode is 0.58 to 0.61 V, and the OTA output DC difference with mismatch is 0.63
to 0.88 mV. The differential time constant at ss_hot with the heavy load is 144 ns (146 ns
before). After a supply ramp the output common mode is inside 0.55 to 0.65 V by 4.1 us at
ss_cold and by 3.9 us or less at the other corners.

Note that each CMFB pair is fully steered once its output is 0.2 V from VCM, so large steps lose
common-mode control for a while. A DAC step to plus and minus 0.2 V at ss_cold pulls the output
common mode down to 0.50 V for about 1 us, and the low output then leaves the NMOS cascodes'
range although the static swing holds. The earlier cascodes lost more on the same step.

Runs
----

The gains, margins and held figures are those of ``signoff sim signoff/tarn_spin.toml stability``, ``held --samples 3`` and ``track --corner ff_hot`` on this netlist, and the CI run recorded in "CI time" gives the same track and held figures. The boost loop's margins, the time constant, the start-up times and the step behaviour come from scratch decks that the project does not keep.
