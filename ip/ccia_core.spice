* ccia_core: capacitively-coupled chopper amplifier of gain 100, with its folded-cascode OTA

* DP and DN (OTA outputs) stay apart from OP and ON for the stability testbench; the top level joins them
.subckt ccia_core VDD VSS IB_OTA INP INN VGP VGN OUTP OUTN chop rst DP DN OP ON

* chop driver
* minimum inverters, as they drive only the NOR inputs
XI1P chopb chop VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1N chopb chop VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P chopd chopb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2N chopd chopb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* non-overlapping NORs, whose 8 um series PMOS charge the 70 fF of chopper gates in about 250 ps
XSA1 sa1 chopb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XSA2 straight cross sa1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* 2 um pull-downs, so a falling line crosses mid-rail before the other rises
XSA3 straight chopb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSA4 straight cross VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB1 sb1 chopd VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XSB2 cross straight sb1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XSB3 cross chopd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB4 cross straight VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset driver
* minimum, as the reset switches need no fast edge
XR1P rstb rst VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR1N rstb rst VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2P rstd rstb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR2N rstd rstb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input chopper
* 10 um is about 100 ohm at ss_cold, 1.8 nV/rtHz for the two in the signal path
XCI1 INP straight CP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XCI2 INN straight CN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XCI3 INP cross CN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XCI4 INN cross CP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* Cin and Cf
* one 200 fF unit for both (10 um with the 0.15 um edge) holds the ratio at every cap corner
XCINP VGP CP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 m=100
XCINN VGN CN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 m=100
XCFP VGP ON sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XCFN VGN OP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85

* reset switches
* 40 um is 15 to 30 ohm against the 1 kohm source, so Cin keeps only 2 to 3% of the field
XRSI CP rstd CN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
* minimum, in isolated p-wells on their OTA output to avoid a biased, leaking junction on VG
XRSP VGP rstd ON ON sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRSN VGN rstd OP OP sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pseudo-resistor pair
* 0.42 x 1 um in the reset switch's p-well, as 1 x 10 um put several fF across Cf and moved the gain
XPRP VGP VPR ON ON sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRN VGN VPR OP OP sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pseudo-resistor bias
* I3 of 35 nA from PB (1:570)
XB3 QX PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=12 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* I2 of 0.1 uA from PB (1:190)
XB2 VPR PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* I1 of 2 uA from IB_OTA (1:10)
XB1 QY IB_OTA VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38
* copy of the pseudo-resistor, m3 of 20 keeps it in weak inversion
XQ3 QX QX VCM VCM sky130_fd_pr__nfet_01v8 L=1 W=0.42 m=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* XQ1 and XQ2 share one unit, m2 of 120 sets the pA level in weak inversion
XQ1 VDD QX QY QY sky130_fd_pr__nfet_01v8 L=0.5 W=10 m=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XQ2 VPR VPR QY QY sky130_fd_pr__nfet_01v8 L=0.5 W=10 m=120 ad=2.9 as=2.9 pd=20.6 ps=20.6

* folded-cascode OTA
* bias core
* 20 uA units, NMOS 24/4 at the sinks' density and cascoded like them
XNB NBD IB_OTA VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=24 ad=6.96 as=6.96 pd=48.6 ps=48.6
XNBC IB_OTA VCN NBD VSS sky130_fd_pr__nfet_01v8 L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNP NPD IB_OTA VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=24 ad=6.96 as=6.96 pd=48.6 ps=48.6
XNPC PB VCN NPD VSS sky130_fd_pr__nfet_01v8 L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6
* PMOS unit 40/2 (Vdsat near 0.15 V), lvt keeps PB near 0.8 V at ss_cold
XPB PBD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6
* cascode on VCP gives the unit the tops' source-drain voltage
XPBC PB VCP PBD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6

* tail replica for the sinks
* works into a copy of the pair, so it follows the tail's 0.23 to 0.85 V
XPR RT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6
* 42 um at 20 uA is the pair's density, gate at VCM
XPRR NS VCM RT VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=42 nf=2 ad=6.09 as=12.2 pd=42.6 ps=85.2
XNS NSD NS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=24 ad=6.96 as=6.96 pd=48.6 ps=48.6
XNSC NS VCN NSD VSS sky130_fd_pr__nfet_01v8 L=2 W=40 ad=11.6 as=11.6 pd=80.6 ps=80.6

* cascode gates
* XSU feeds VCN about 1 uA, as with no bias current VCN would hold the cascodes off
XSU VCN VSS VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NMOS cascode gate
* 10 uA from half a PMOS unit through the diode XNC and XRN
XPN VCN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
XNC VCN VCN NCS VSS sky130_fd_pr__nfet_01v8 L=2 W=27 ad=7.83 as=7.83 pd=54.6 ps=54.6
* folding nodes at NCS, 0.23 to 0.27 V, cascodes saturated with outputs 0.2 V low at ss_cold
XRN NCS VSS VSS sky130_fd_pr__res_high_po W=0.35 L=18.5
* PMOS cascode gate
* 10 uA from half an NMOS unit through the diode XPC and XRP
XNQ VCP IB_OTA VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=12 ad=3.48 as=3.48 pd=24.6 ps=24.6
XPC VCP VCP PCS VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=27 ad=7.83 as=7.83 pd=54.6 ps=54.6
* top sources at 0.45 to 0.54 V, intrinsic gain 67 or more (8 at 0.27 V at ff_hot)
XRP VDD PCS VSS sky130_fd_pr__res_high_po W=0.35 L=45

* common-mode reference
* VCM is 0.15 VDD plus 10 uA into 32k, terms that offset over the corners (outputs 0.58 to 0.61 V)
XPV VCM PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
XR1 VDD VCM VSS sky130_fd_pr__res_high_po W=0.35 L=206.6
XR2 VCM VSS VSS sky130_fd_pr__res_high_po W=0.35 L=36
* VCM filter
* 0.8 pF across the 32 kohm divider
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* tail current source
* 44 units for 880 uA, of which the CMFB returns a nominal 120 uA to VSS
XPT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=880 nf=22 m=2 ad=128 as=139 pd=886 ps=967
* 9/32 of the CMFB's 1:8 on CMR, the lagged 23/32 in XNL
XNT TAIL CMR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=9 ad=2.61 as=2.61 pd=18.6 ps=18.6

* input pair
* 380 uA at W/L of 800, near weak inversion for 4.2 mS at 125 C, L=1 triples rout over L=0.5
XP1 FN VGP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=800 nf=40 ad=116 as=122 pd=812 ps=852
XP2 FP VGN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=800 nf=40 ad=116 as=122 pd=812 ps=852

* current sinks
* 22 units for 440 uA, 2112 um2 each keeps the flicker noise within the 10 kHz budget
XN1 FN NS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=528 nf=22 ad=76.6 as=83.5 pd=534 ps=583
XN2 FP NS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=528 nf=22 ad=76.6 as=83.5 pd=534 ps=583

* NMOS cascodes
* 60 uA, Vdsat near 0.1 V, L=1 as the boost gives the gain, 0.5 pF of gate keeps the boost fast
XN5 DN BOOSTN FN VSS sky130_fd_pr__nfet_01v8 L=1 W=100 nf=5 ad=17.4 as=17.4 pd=122 ps=122
XN6 DP BOOSTP FP VSS sky130_fd_pr__nfet_01v8 L=1 W=100 nf=5 ad=17.4 as=17.4 pd=122 ps=122

* cascode boost
* PMOS gates on the folding nodes, as a common-gate NMOS input can latch them at VSS
* boost tail, 3/4 unit
XBT BTAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=30 ad=8.7 as=8.7 pd=60.6 ps=60.6
* three-input pair
* regular threshold keeps BTAIL 0.24 V or more above the cascode gates, W/L of 80 for weak inversion
XBR VSS NCS BTAIL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
XBN BOOSTN FN BTAIL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
XBP BOOSTP FP BTAIL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
* loads of 1/4 unit, L=4 so the inputs' gds sets a gain of 60 to 100
XBLN BOOSTN IB_OTA VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 ad=1.74 as=1.74 pd=12.6 ps=12.6
XBLP BOOSTP IB_OTA VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 ad=1.74 as=1.74 pd=12.6 ps=12.6

* top sources, 3 units
XP3 TN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=120 nf=6 ad=17.4 as=20.3 pd=122 ps=142
XP4 TP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=120 nf=6 ad=17.4 as=20.3 pd=122 ps=142
* top cascodes
* L=2 for an intrinsic gain near 150, as this side is not boosted
XP5 DN VCP TN VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=8 ad=23.2 as=29 pd=162 ps=203
XP6 DP VCP TP VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=8 ad=23.2 as=29 pd=162 ps=203

* common-mode feedback
* pair tails, 3/4 unit
XPT1 CT1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=30 ad=8.7 as=8.7 pd=60.6 ps=60.6
XPT2 CT2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=30 ad=8.7 as=8.7 pd=60.6 ps=60.6
* W/L of 160 at 7.5 uA for weak inversion, the most gm for the current
XC1 CMX OP CT1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=2 ad=11.6 as=23.2 pd=80.6 ps=161
XC2 CMR VCM CT1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=2 ad=11.6 as=23.2 pd=80.6 ps=161
XC3 CMX ON CT2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=2 ad=11.6 as=23.2 pd=80.6 ps=161
XC4 CMR VCM CT2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=2 ad=11.6 as=23.2 pd=80.6 ps=161
* small diodes keep the CMR pole high, XN8 only matches the drain voltages
XN7 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN8 CMX CMX VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB lag
* only XNT acts above 1 MHz, as the full 1:8 would cross at 50 to 70 MHz unloaded
* 23/32 of the 1:8, its gate through 300k and 1.8 pF
XNL TAIL CMLAG VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=23 ad=6.67 as=6.67 pd=46.6 ps=46.6
XRL CMR CMLAG VSS sky130_fd_pr__res_high_po W=0.35 L=300
XCL CMLAG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* output chopper
* lvt NMOS alone pass 0.4 to 0.8 V at ss_cold, 10 um stays under 300 ohm, 1 ns into 3.5 pF
XCO1 OP straight OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XCO2 ON straight OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XCO3 OP cross OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XCO4 ON cross OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

.ends ccia_core
