OTA output common mode off by up to 135 mV
===========================================

With the CMFB trimming part of the NMOS sinks, the OTA output common mode sat 135 mV below
VCM at ss_cold and 60 mV above it at ff_hot, outside the 0.55 to 0.65 V window.

Cause
-----

The tail sees 0.23 V (ss_cold) to 0.85 V (ff_hot) across it, while its PMOS reference diode
sees its own gate voltage. The tail current therefore differs from its nominal ratio by several
percent, and the trim sink ran out of range or needed a large error voltage to take it up. A
larger trim sink was no way out, because its gate capacitance put a pole into the CMFB loop and
its flicker noise into the signal.

Fix
---

The CMFB now steals part of the tail current to VSS through a small NMOS mirror (the share is
common mode, so it adds no differential noise), and the sinks take their reference from a tail
unit that works into a copy of the pair, so the sinks follow the tail's error instead of
fighting it. The remaining offset of about 15 mV is nearly the same at every corner and is
absorbed in the VCM divider. The held testbench now shows 0.59 to 0.62 V at the four corners.

Runs
----

The common-mode figures are the virtual grounds' DC that ``signoff sim signoff/tarn_spin.toml held --corner C`` prints at the four corners, on the netlist of that time.
