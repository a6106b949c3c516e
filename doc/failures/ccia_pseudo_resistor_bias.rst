Pseudo-resistor out of range at ff_hot with a PMOS replica bias
================================================================

The first pseudo-resistor was a pair of low-threshold PMOS devices whose gate came from a
diode-connected replica with its source at VCM. At ff_hot the resistance was 0.2 Gohm, five
times under the 1 Gohm that R Cf of 0.2 ms needs.

Cause
-----

The low-threshold PMOS threshold is near 0.12 V at ff_hot, so even with zero gate drive the
pseudo-resistor carries more than the few pA that a Gohm needs. The regular PMOS has the
opposite problem at ss_cold, where its gate would have to go below VSS.

Fix
---

The pseudo-resistors are now NMOS devices in isolated p-wells tied to the OTA outputs, with
their gate set by a weak-inversion translinear loop (three devices and three bias currents).
The threshold terms cancel, so the current is set by the bias currents alone. R Cf is now
0.33 ms (ff_hot) to 1.5 ms (ss_cold).

Runs
----

The resistances come from an operating point of the pseudo-resistor and its bias alone, at the four corners, in a scratch deck that the project does not keep.
