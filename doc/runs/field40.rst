A 40 mT field with a mismatch sample
====================================

The track testbench was run once at the typical corner with the field at 40 mT (4 mV of Hall
voltage, 0.4 V at the output) and mismatch sample 7, with ``make field40``. The loops still
converge with the large common term, because each decision's difference is formed on the hold
capacitors before the preamp.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Gain
     - 98.06 V/V
   * - Ripple, larger line, cycles 25 to 32
     - 37.1 uV
   * - Supply current
     - 2.23 mA

At 40 mT each OTA output swings 0.2 V about its common mode, which is the edge of the range in
which both cascode pairs stay saturated at ss_cold, so this field is the most the amplifier is
specified for.
