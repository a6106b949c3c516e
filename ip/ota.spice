* ota: folded cascode with boosted NMOS cascodes and a differential-difference CMFB

.subckt ota VDD VSS IB INP INN OUTP OUTN SENP SENN VCM PB

* bias core
* 20 uA units, NMOS 24/4 at the sinks' density and cascoded like them
XNB NBD IB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=24 ad=6.96 as=6.96 pd=48.6 ps=48.6
XNBC IB VCN NBD VSS sky130_fd_pr__nfet_01v8 L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNP NPD IB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=24 ad=6.96 as=6.96 pd=48.6 ps=48.6
XNPC PB VCN NPD VSS sky130_fd_pr__nfet_01v8 L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6
* PMOS unit 40/2 (Vdsat near 0.15 V), lvt keeps PB near 0.8 V at ss_cold
XPB PBD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6
* cascode on VCP gives the unit the tops' source-drain voltage
XPBC PB VCP PBD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6

* tail replica for the sinks
* The tail sees 0.23 V (ss_cold) to 0.85 V (ff_hot), which moves its current by several percent.
* This unit works into a copy of the pair, strays alike and sets the sinks.
XPR RT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6
* 42 um at 20 uA is the pair's density, gate at VCM
XPRR NS VCM RT VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=42 nf=2 ad=6.09 as=12.2 pd=42.6 ps=85.2
XNS NSD NS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=24 ad=6.96 as=6.96 pd=48.6 ps=48.6
XNSC NS VCN NSD VSS sky130_fd_pr__nfet_01v8 L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6

* cascode gates
* With no bias current VCN sits at 0 and holds the cascodes off, so XSU always feeds it about 1 uA.
XSU VCN VSS VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NMOS cascode gate
XPN VCN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
XNC VCN VCN NCS VSS sky130_fd_pr__nfet_01v8 L=2 W=27 ad=7.83 as=7.83 pd=54.6 ps=54.6
* folding nodes at NCS, 0.23 to 0.27 V, cascodes saturated with outputs 0.2 V low at ss_cold
XRN NCS VSS VSS sky130_fd_pr__res_high_po W=0.35 L=18.5
* PMOS cascode gate
XNQ VCP IB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=12 ad=3.48 as=3.48 pd=24.6 ps=24.6
XPC VCP VCP PCS VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=27 ad=7.83 as=7.83 pd=54.6 ps=54.6
* top sources at 0.45 to 0.54 V, intrinsic gain 67 or more (8 at 0.27 V at ff_hot)
XRP VDD PCS VSS sky130_fd_pr__res_high_po W=0.35 L=45

* common-mode reference
* VCM is 0.15 VDD plus 10 uA into 32k, terms that offset over the corners (outputs 0.58 to 0.61 V)
XPV VCM PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
XR1 VDD VCM VSS sky130_fd_pr__res_high_po W=0.35 L=206.6
XR2 VCM VSS VSS sky130_fd_pr__res_high_po W=0.35 L=36
* VCM filter
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* tail current source
* 44 units for 880 uA, of which the CMFB returns a nominal 120 uA to VSS
XPT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=880 nf=22 m=2 ad=128 as=139 pd=886 ps=967
* 9/32 of the CMFB's 1:8 on CMR, the lagged 23/32 in XNL
XNT TAIL CMR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=9 ad=2.61 as=2.61 pd=18.6 ps=18.6

* input pair
* 380 uA at W/L of 800, near weak inversion for 4.2 mS at 125 C, L=1 triples rout over L=0.5
XP1 FN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=800 nf=40 ad=116 as=122 pd=812 ps=852
XP2 FP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=800 nf=40 ad=116 as=122 pd=812 ps=852

* current sinks
* 22 units for 440 uA, 2112 um2 each keeps the flicker noise within the 10 kHz budget
XN1 FN NS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=528 nf=22 ad=76.6 as=83.5 pd=534 ps=583
XN2 FP NS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=528 nf=22 ad=76.6 as=83.5 pd=534 ps=583

* NMOS cascodes
* 60 uA, Vdsat near 0.1 V, L=1 as the boost gives the gain, 0.5 pF of gate keeps the boost fast
XN5 OUTN BOOSTN FN VSS sky130_fd_pr__nfet_01v8 L=1 W=100 nf=5 ad=17.4 as=17.4 pd=122 ps=122
XN6 OUTP BOOSTP FP VSS sky130_fd_pr__nfet_01v8 L=1 W=100 nf=5 ad=17.4 as=17.4 pd=122 ps=122

* cascode boost
* Each boost amplifier must invert, so its input is a PMOS gate on the folding node. A common-gate
* NMOS there closes a positive loop and can latch with the folding nodes at VSS.
* boost tail, 3/4 unit
XBT BTAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=30 ad=8.7 as=8.7 pd=60.6 ps=60.6
* three-input pair
* regular threshold keeps BTAIL 0.24 V or more above the cascode gates, W/L of 80 for weak inversion
XBR VSS NCS BTAIL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
XBN BOOSTN FN BTAIL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
XBP BOOSTP FP BTAIL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
* loads of 1/4 unit, L=4 so the inputs' gds sets a gain of 60 to 100
XBLN BOOSTN IB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 ad=1.74 as=1.74 pd=12.6 ps=12.6
XBLP BOOSTP IB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 ad=1.74 as=1.74 pd=12.6 ps=12.6

* top sources, 3 units
XP3 TN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=120 nf=6 ad=17.4 as=20.3 pd=122 ps=142
XP4 TP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=120 nf=6 ad=17.4 as=20.3 pd=122 ps=142
* top cascodes
* L=2 for an intrinsic gain near 150, as this side is not boosted
XP5 OUTN VCP TN VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=8 ad=23.2 as=29 pd=162 ps=203
XP6 OUTP VCP TP VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=8 ad=23.2 as=29 pd=162 ps=203

* common-mode feedback
* The reference sides of both pairs are mirrored 1:8 into XNT and XNL, so a rising output
* common mode takes more of the tail.
* pair tails, 3/4 unit
XPT1 CT1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=30 ad=8.7 as=8.7 pd=60.6 ps=60.6
XPT2 CT2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=30 ad=8.7 as=8.7 pd=60.6 ps=60.6
* W/L of 160 at 7.5 uA for weak inversion, the most gm for the current
XC1 CMX SENP CT1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=2 ad=11.6 as=23.2 pd=80.6 ps=161
XC2 CMR VCM CT1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=2 ad=11.6 as=23.2 pd=80.6 ps=161
XC3 CMX SENN CT2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=2 ad=11.6 as=23.2 pd=80.6 ps=161
XC4 CMR VCM CT2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=2 ad=11.6 as=23.2 pd=80.6 ps=161
* small diodes keep the CMR pole high, XN8 only matches the drain voltages
XN7 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN8 CMX CMX VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB lag
* Only XNT acts above 1 MHz, as the full 1:8 would cross at 50 to 70 MHz with the demodulator off.
* A lower ratio at every frequency would triple the output common-mode spread from mismatch.
* 23/32 of the 1:8, its gate through 300k and 1.8 pF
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
