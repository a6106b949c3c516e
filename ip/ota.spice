* ota: fully differential folded cascode with a PMOS pair, boosted NMOS cascodes and CMFB by a differential-difference pair

.subckt ota VDD VSS IB INP INN OUTP OUTN SENP SENN VCM PB

* bias core
* 20 uA units: NMOS 24/4 (the sinks' density), PMOS 40/2 (Vdsat near 0.15 V)
* the NMOS references sit under cascodes like the sinks, so their ratios hold at the folding nodes
XNB NBD IB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=24 ad=6.96 as=6.96 pd=48.6 ps=48.6
XNBC IB VCN NBD VSS sky130_fd_pr__nfet_01v8 L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNP NPD IB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=24 ad=6.96 as=6.96 pd=48.6 ps=48.6
XNPC PB VCN NPD VSS sky130_fd_pr__nfet_01v8 L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6
* low threshold keeps PB near 0.8 V at ss_cold; the cascode gives the unit the tops' 0.28 V
XPB PBD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6
XPBC PB VCP PBD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6

* sink reference from a tail replica
* The tail sees 0.23 V (ss_cold) to 0.85 V (ff_hot) across it, so its current strays from the
* unit's by several percent, which the CMFB would have to take up as a common-mode error. This
* tail unit works into a copy of the pair (42 um at 20 uA is the pair's density, gate at VCM),
* strays alike, and sets the sinks.
XPR RT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6
XPRR NS VCM RT VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=42 nf=2 ad=6.09 as=12.2 pd=42.6 ps=85.2
XNS NSD NS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=24 ad=6.96 as=6.96 pd=48.6 ps=48.6
XNSC NS VCN NSD VSS sky130_fd_pr__nfet_01v8 L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6

* cascode gates
* 10 uA through a replica and a resistor on each side. XRN sets NCS, which the boost copies onto
* the folding nodes. At 0.23 to 0.27 V they keep the NMOS cascodes saturated with the outputs
* 0.2 V below their common mode at ss_cold. XRP gives the top sources 0.45 to 0.54 V, where they
* keep an intrinsic gain of 67 or more (it fell to 8 at 0.27 V at ff_hot).
* start-up: with no bias current VCN sits at 0 and holds the bias cascodes off, so a long PMOS
* always feeds VCN about 1 uA, which lifts VCN by some 20 mV once the bias runs
XSU VCN VSS VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPN VCN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
XNC VCN VCN NCS VSS sky130_fd_pr__nfet_01v8 L=2 W=27 ad=7.83 as=7.83 pd=54.6 ps=54.6
XRN NCS VSS VSS sky130_fd_pr__res_high_po W=0.35 L=18.5
XNQ VCP IB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=12 ad=3.48 as=3.48 pd=24.6 ps=24.6
XPC VCP VCP PCS VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=27 ad=7.83 as=7.83 pd=54.6 ps=54.6
XRP VDD PCS VSS sky130_fd_pr__res_high_po W=0.35 L=45

* common-mode reference
* VCM is 0.15 VDD plus 10 uA into 32k. The ss corners pair a low supply with high resistors and
* ff the reverse, so the two terms offset each other; the outputs sit at 0.59 to 0.62 V.
XPV VCM PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
XR1 VDD VCM VSS sky130_fd_pr__res_high_po W=0.35 L=206.6
XR2 VCM VSS VSS sky130_fd_pr__res_high_po W=0.35 L=36
* 0.8 pF keeps supply noise on VCM below the CMFB bandwidth
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* tail
* 44 units for 880 uA, of which the CMFB returns a nominal 120 uA to VSS
XPT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=880 nf=22 m=2 ad=128 as=139 pd=886 ps=967
* 1:8 from the CMFB diode in two parts, 9/32 here and a lagged 23/32 in XNL (see CMFB lag)
XNT TAIL CMR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=9 ad=2.61 as=2.61 pd=18.6 ps=18.6

* input pair
* 380 uA in W/L of 800 keeps the pair near weak inversion, 4.2 mS at 125 C for the settling;
* L=1 triples its output resistance over L=0.5 for the DC gain
XP1 FN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=800 nf=40 ad=116 as=122 pd=812 ps=852
XP2 FP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=800 nf=40 ad=116 as=122 pd=812 ps=852

* sinks
* 22 units for 440 uA; 2112 um2 each keeps their flicker noise within the 10 kHz budget
XN1 FN NS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=528 nf=22 ad=76.6 as=83.5 pd=534 ps=583
XN2 FP NS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=528 nf=22 ad=76.6 as=83.5 pd=534 ps=583

* NMOS cascodes
* 60 uA, Vdsat near 0.1 V. The boost supplies the gain, so L=1 is enough, and the 0.5 pF gate
* keeps the boost loop fast.
XN5 OUTN BOOSTN FN VSS sky130_fd_pr__nfet_01v8 L=1 W=100 nf=5 ad=17.4 as=17.4 pd=122 ps=122
XN6 OUTP BOOSTP FP VSS sky130_fd_pr__nfet_01v8 L=1 W=100 nf=5 ad=17.4 as=17.4 pd=122 ps=122

* cascode boost
* The folding nodes see the pair and the sinks, about 160 uS, so an NMOS cascode alone leaves the
* OTA near 70 dB. A three-input PMOS pair compares FN and FP with NCS and drives the cascode gates,
* which lifts the gain to 95 dB or more. Each boost amplifier must invert, so its input is a PMOS
* gate on the folding node. A common-gate NMOS there would close a positive loop and can latch
* with the folding nodes at VSS. XBR holds the common mode of both folding nodes.
* 15 uA from 3/4 of a unit, 5 uA in each input
XBT BTAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=30 ad=8.7 as=8.7 pd=60.6 ps=60.6
* Regular threshold puts BTAIL 0.24 V or more above the cascode gates at every corner. W/L of 80
* keeps the inputs in weak inversion, for the most gain for the current.
XBR VSS NCS BTAIL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
XBN BOOSTN FN BTAIL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
XBP BOOSTP FP BTAIL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
* loads of 1/4 unit, L=4 so the inputs' gds sets a gain of 60 to 100
XBLN BOOSTN IB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 ad=1.74 as=1.74 pd=12.6 ps=12.6
XBLP BOOSTP IB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 ad=1.74 as=1.74 pd=12.6 ps=12.6

* top sources and cascodes
* sources of 3 units (60 uA). The PMOS side is not boosted, so its cascodes keep L=2 for an
* intrinsic gain near 150.
XP3 TN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=120 nf=6 ad=17.4 as=20.3 pd=122 ps=142
XP4 TP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=120 nf=6 ad=17.4 as=20.3 pd=122 ps=142
XP5 OUTN VCP TN VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=8 ad=23.2 as=29 pd=162 ps=203
XP6 OUTP VCP TP VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=8 ad=23.2 as=29 pd=162 ps=203

* CMFB
* The reference-side current of the two pairs is mirrored 1:8 into XNT and XNL, so a rising
* output common mode takes more of the tail. That share is common mode, so the small devices
* add no differential noise.
* tails of 15 uA (3/4 unit)
XPT1 CT1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=30 ad=8.7 as=8.7 pd=60.6 ps=60.6
XPT2 CT2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=30 ad=8.7 as=8.7 pd=60.6 ps=60.6
* W/L of 160 at 7.5 uA for weak inversion, the most transconductance for the current
XC1 CMX SENP CT1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=2 ad=11.6 as=23.2 pd=80.6 ps=161
XC2 CMR VCM CT1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=2 ad=11.6 as=23.2 pd=80.6 ps=161
XC3 CMX SENN CT2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=2 ad=11.6 as=23.2 pd=80.6 ps=161
XC4 CMR VCM CT2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=2 ad=11.6 as=23.2 pd=80.6 ps=161
* small diodes keep the CMR pole high; XN8 only matches the drain voltages
XN7 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN8 CMX CMX VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB lag
* From clock 0 to clock 8 the demodulator is off the outputs, which then carry under 1 pF, and
* the full 1:8 would cross over at 50 to 70 MHz, where the folding-node and CMR poles leave 7 to
* 24 deg. XNL takes its gate through 300k and 1.8 pF, so above 1 MHz only the 9/32 in XNT acts
* and the loop crosses at 16 to 26 MHz light and 3 to 5 MHz loaded. At DC the whole 1:8 still
* acts. Cutting the whole ratio instead would triple the output common-mode spread from mismatch.
XNL TAIL CMLAG VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=23 ad=6.67 as=6.67 pd=46.6 ps=46.6
XRL CMR CMLAG VSS sky130_fd_pr__res_high_po W=0.35 L=300
XCL CMLAG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* estimated wiring
C_wire_fn FN VSS 100f
C_wire_fp FP VSS 100f
C_wire_on OUTN VSS 50f
C_wire_op OUTP VSS 50f
C_wire_tail TAIL VSS 50f

.ends ota
