Crossings of the supply, temperature and passive ranges
=======================================================

The sign-off corners pair slow MOS with 1.62 V and high resistors and capacitors, and fast MOS
with 1.98 V and low ones. The specification's ranges (1.62 to 1.98 V, -40 to 125 C, the kit's
process, resistor and capacitor corners) allow other crossings, and each block's shortest
testbench was run once at three of them with ``make crossings`` on 2026-12-22, on the design
with the comparator's second preamp stage:

- slow and cold (ss_cold) at 1.98 V,
- fast and hot (ff_hot) at 1.62 V,
- passives against transistors, ss MOS with low resistors and capacitors and ff MOS with high
  ones, each block at the temperature and supply that is worst for it.

The configuration is ``benches/variants/crossings.toml``. It includes the locked limits, adds the
two passive corners and copies the project's own rows for these testbenches with the sign-off's
bounds. The recorded runs below simulate the amplifier from its extracted netlist and every other
block from its schematic, one ngspice thread a run and at most three runs at a time. The
selection sweep that chose the temperature and supply for each pairing ran earlier the same day
on the schematic netlists alone, before the amplifier was drawn.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - What it shows
   * - plate_bias, spin_matrix
     - startup
     - plate current through the plate model in all four phases, settling after the supply ramp
   * - ccia and its OTA
     - held, stability
     - operating point, tail margin, bandwidth, noise estimate, both loops' phase margins
   * - dac, demod
     - edge
     - whole circuit with the logic, OTA and virtual grounds in clocks 0 and 1 of each phase
   * - comparator (and the demod's sharing)
     - offset, decide
     - decision offset over both swap states, the offset of each swap state, signs of 56
       decisions from held values

Devices are nominal except for the rows whose figures read exactly zero on symmetric devices.
The OTA's DC output difference and the decision offset ran the sign-off's first three mismatch
samples, and the offset of each swap state, whose spread is the figure, ran all ten.

Worst temperature and supply with the passives reversed
-------------------------------------------------------

To find each block's worst case, the six testbenches first ran with nominal devices at both ends
of the temperature and supply ranges for each pairing (``signoff sim
benches/variants/crossings.toml held stability startup edge offset decide --corner
ss_passives_low --at temp=-40,125 --at vdd=1.62,1.98 --samples 0``, and the same for
ff_passives_high). The figure nearest its row decided. For the comparator, which has no margin
on nominal devices, the lowest preamp gain decided, because the gain divides the latch's offset.

.. list-table::
   :header-rows: 1

   * - Pairing
     - Figure
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 125 C, 1.62 V
     - 125 C, 1.98 V
   * - ss, low R and C
     - plate current (mA)
     - **0.992**
     - 0.994
     - 0.999
     - 1.005
   * - ss, low R and C
     - common-mode margin (deg)
     - 59.6
     - 61.5
     - **49.7**
     - 54.6
   * - ss, low R and C
     - OTA peak in clocks 0 and 1 (mV)
     - **146.3**
     - 143.8
     - 142.4
     - 144.7
   * - ss, low R and C
     - preamp gain
     - 6.80
     - 7.26
     - **6.37**
     - 6.61
   * - ff, high R and C
     - plate current (mA)
     - 0.997
     - 0.999
     - 1.006
     - **1.011**
   * - ff, high R and C
     - common-mode margin (deg)
     - 65.1
     - **61.7**
     - 68.7
     - 63.8
   * - ff, high R and C
     - OTA peak in clocks 0 and 1 (mV)
     - **146.1**
     - 140.1
     - 141.3
     - 142.4
   * - ff, high R and C
     - preamp gain
     - 9.08
     - 9.52
     - **7.72**
     - 8.15

The bold cases are the ones recorded below. The start-up settling was 11.1 to 13.1 us in every
case, so the plate current placed the startup testbench. The comparator also ran at ff with high
passives, 125 C and 1.98 V, the case of the failure below.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold, 1.98 V
     - ff_hot, 1.62 V
     - ss, low R and C
     - ff, high R and C
   * - Plate current (mA)
     - 0.95 to 1.05
     - 0.994
     - 1.005
     - 0.992 (-40 C, 1.62 V)
     - 1.011 (125 C, 1.98 V)
   * - Start-up settling (us)
     - at most 20
     - 13.1
     - 12.1
     - 12.1 (-40 C, 1.62 V)
     - 13.1 (125 C, 1.98 V)
   * - Bandwidth, choppers held (kHz)
     - at least 40
     - 1537
     - 1077
     - 1046 (125 C, 1.62 V)
     - 1517 (-40 C, 1.98 V)
   * - Phase margin, differential (deg)
     - at least 60
     - 94.1
     - 93.3
     - 92.8 (125 C, 1.62 V)
     - 93.5 (-40 C, 1.98 V)
   * - Phase margin, common mode (deg)
     - at least 45
     - 59.3
     - 51.0
     - 45.7 (125 C, 1.62 V)
     - 62.1 (-40 C, 1.98 V)
   * - OTA tail source-drain voltage (mV)
     - at least 150
     - 477
     - 604
     - 485 (125 C, 1.62 V)
     - 594 (-40 C, 1.98 V)
   * - OTA output DC difference, three samples (mV)
     - at most 2
     - 0.63
     - 0.60
     - 0.61 (125 C, 1.62 V)
     - 0.61 (-40 C, 1.98 V)
   * - Input-referred noise at 10 kHz, .noise estimate (nV/rtHz)
     - at most 30 at tt
     - 15.9
     - 22.0
     - 27.1 (125 C, 1.62 V)
     - 16.4 (-40 C, 1.98 V)
   * - OTA output difference in clocks 0 and 1 (mV)
     - at most 400
     - 151.3
     - 154.3
     - 161.3 (-40 C, 1.62 V)
     - 158.4 (-40 C, 1.62 V)
   * - Virtual-ground difference in clocks 0 and 1 (mV)
     - at most 30
     - 3.27
     - 2.33
     - 2.61 (-40 C, 1.62 V)
     - 3.31 (-40 C, 1.62 V)
   * - Wrong decisions
     - 0
     - 0 of 56
     - 0 of 56
     - 0 of 56 (125 C, 1.62 V)
     - 0 of 56 (125 C, 1.62 and 1.98 V)
   * - Decision offset, three samples (uV)
     - at most 10
     - 0.5
     - 0.5
     - 0.5 (125 C, 1.62 V)
     - 0.25 (125 C, 1.98 V), 0.5 (125 C, 1.62 V)
   * - Offset of each swap state, mean plus and minus 3 sigma over ten samples, largest (mV)
     - within 2.1
     - 1.29
     - 1.46
     - 1.29 (125 C, 1.62 V)
     - 1.28 (125 C, 1.98 V), 1.26 (125 C, 1.62 V)

Every row is met at every crossing. The noise row is set at the typical corner only, and its
figure is given for comparison. The stretch row for bandwidth (100 kHz) is met everywhere as
well.

The first pass found one failure. At ff with high resistors and capacitors, 125 C and 1.98 V, the
comparator's preamp pair sat in triode, its gain fell to 3.1, and the decision-offset testbench
could not bracket the threshold of mismatch sample 1. The pair's well is now on VDD (see
"Comparator: preamp pair in triode at ff 125 C with high resistors"), and every figure above is
from the design with that fix. In the failing case the comparator now decides all 56 decisions
right, with a decision offset of 0.25 to 0.5 uV and a preamp gain of 7.9 to 8.1. The preamp gain
over the first pass and the selection sweep is 6.1 to 9.2.

Of the amplifier's figures, the common-mode phase margin moves most, and it is the one figure
that the crossings bring near its row. It is 45.7 deg at ss with low passives, 125 C and 1.62 V,
0.7 deg above the row, where the sign-off's ss_hot (the same but for high passives) gives
58.6 deg on the extracted netlist (fifth pair of "CI time"), and 51.0 deg at ff_hot at 1.62 V against 56.8 deg at 1.98 V.
On the schematic netlists the same two cases gave 49.7 and 55.0 deg, so the drawn amplifier's
wiring takes about 4 deg. Both cases cross near 3 MHz with the demodulator on the outputs.

The output common mode follows VCM, which is
0.15 VDD plus 10 uA into 32 kohm of kit resistor, and the two terms no longer offset each other
here. With nominal devices, in the selection sweep on the schematic netlists, the held
testbench's virtual grounds sit at 0.50 V (ss, low
passives, -40 C, 1.62 V) to 0.71 V (ff, high passives, 125 C, 1.98 V), against 0.58 to 0.61 V at
the sign-off corners. None of these testbenches swings the outputs by the 0.2 V of a 40 mT field.

The startup testbench also prints the OTA output difference over its last four holds, which is
no row. It reads 0.7 to 19 mV over these runs, because at zero field and with no noise the
loops' first steps of 8 LSB (20 mV at the output) fall at the end of the record.

Run times
---------

``make crossings`` took 21 minutes of wall time and about 50 minutes of CPU time (83 runs), with
three runs at a time on a machine of 8 cores while a sign-off ran on the others. The ten
mismatch samples of the offset testbench at five crossings are most of it.
