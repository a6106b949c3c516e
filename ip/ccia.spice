* ccia: capacitively-coupled chopper instrumentation amplifier, gain 100

.include ota.spice

* DP and DN stay apart from OP and ON for the stability testbench to break both loops there.
.subckt ccia_core VDD VSS IB_OTA INP INN VGP VGN OUTP OUTN chop rst DP DN OP ON

* chop driver
XI1P chopb chop VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1N chopb chop VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P chopd chopb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2N chopd chopb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* non-overlapping NORs, whose 8 um series PMOS charge the 70 fF of chopper gates in about 250 ps
XSA1 sa1 chopb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XSA2 straight cross sa1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XSA3 straight chopb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSA4 straight cross VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB1 sb1 chopd VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XSB2 cross straight sb1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XSB3 cross chopd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB4 cross straight VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset driver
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
* Vgs of the pseudo-resistors is Vgs(XQ3) + Vgs(XQ2) - Vgs(XQ1) in weak inversion, with every
* body on its own source, so the thresholds cancel and R Cf is 0.3 ms (ff_hot) to 1.5 ms (ss_cold).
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
XOTA VDD VSS IB_OTA VGP VGN DP DN OP ON VCM PB ota

* output chopper
* lvt NMOS alone pass 0.4 to 0.8 V at ss_cold, 10 um stays under 300 ohm, 1 ns into 3.5 pF
XCO1 OP straight OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XCO2 ON straight OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XCO3 OP cross OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XCO4 ON cross OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* estimated wiring
* CP and CN carry the Cin bottom plates' capacitance to substrate
C_wire_cp CP VSS 300f
C_wire_cn CN VSS 300f
C_wire_vgp VGP VSS 50f
C_wire_vgn VGN VSS 50f
C_wire_op OP VSS 50f
C_wire_on ON VSS 50f
C_wire_outp OUTP VSS 50f
C_wire_outn OUTN VSS 50f
C_wire_straight straight VSS 20f
C_wire_cross cross VSS 20f

.ends ccia_core

.subckt ccia VDD VSS IB_OTA INP INN VGP VGN OUTP OUTN chop rst
XCORE VDD VSS IB_OTA INP INN VGP VGN OUTP OUTN chop rst OP ON OP ON ccia_core
.ends ccia
