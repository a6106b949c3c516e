A 40 mT field with mismatch samples
===================================

The track testbench was run at the typical corner with the field at 40 mT (4 mV of Hall voltage,
0.4 V at the output), the amplifier's input noise and two mismatch samples (seed 7), with
``make field40`` on 2026-12-21. The loops still converge with the large common term, because each
decision's difference is formed on the hold capacitors before the preamp.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sample 70001
     - Sample 70002
   * - Gain (V/V)
     - 97.41
     - 96.22
   * - Ripple, larger line, cycles 11 to 18 (uV)
     - 24.2
     - 37.9
   * - Supply current (mA)
     - 2.26
     - 2.22

At 40 mT each OTA output swings 0.2 V about its common mode, which is the edge of the range in
which both cascode pairs stay saturated at ss_cold, so this field is the most the amplifier is
specified for. Both records ended at cycle 18, the first look after eight cycles under 100 uV of
ripple, and the figures are those of cycles 11 to 18. The gain is 2.7 and 3.9 % below the
100.11 V/V of the nominal devices at 10 mT and tt (track testbench of the sign-off run), and
inside the 94 to 106 V/V of the gain row, which is set at 10 mT. The runs were made with
``signoff sim`` on the schematic netlists, on the design of this commit.
