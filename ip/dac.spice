* dac: sign-magnitude capacitor DAC into the virtual grounds, 7 bits of 20 fF units

.subckt dac VDD VSS VGP VGN VDACL VDACH sign mag0 mag1 mag2 mag3 mag4 mag5 mag6


* array on VGP
* 3.01 um square is 20 fF (2 fF/um2 over the drawn size plus 0.15 um)
* one instance with m per group holds the ratio at every cap corner, mult = m sets its mismatch
XCP0 VGP botP0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 m=1 mult=1
XCP1 VGP botP1 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 m=2 mult=2
XCP2 VGP botP2 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 m=4 mult=4
XCP3 VGP botP3 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 m=8 mult=8
XCP4 VGP botP4 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 m=16 mult=16
XCP5 VGP botP5 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 m=32 mult=32
XCP6 VGP botP6 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 m=64 mult=64

* array on VGN
XCN0 VGN botN0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 m=1 mult=1
XCN1 VGN botN1 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 m=2 mult=2
XCN2 VGN botN2 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 m=4 mult=4
XCN3 VGN botN3 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 m=8 mult=8
XCN4 VGN botN4 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 m=16 mult=16
XCN5 VGN botN5 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 m=32 mult=32
XCN6 VGN botN6 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 m=64 mult=64

* array levels
* A level is VDACH while its array holds the code and VDACL otherwise (two switches a group).
* NMOS alone with 1.3 V of drive at 0.3 V, 8 um moves the array's 64 fC in under 1 ns
XHP levelP signb VDACH VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XLP levelP signi VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XHN levelN signi VDACH VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XLN levelN signb VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* bottom-plate switches
* widths follow the group, 1 ns for the largest at ss_cold
XSP0 botP0 mag0i levelP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP0 botP0 mag0b VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP1 botP1 mag1i levelP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP1 botP1 mag1b VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP2 botP2 mag2i levelP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP2 botP2 mag2b VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP3 botP3 mag3i levelP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP3 botP3 mag3b VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP4 botP4 mag4i levelP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRP4 botP4 mag4b VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP5 botP5 mag5i levelP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRP5 botP5 mag5b VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP6 botP6 mag6i levelP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRP6 botP6 mag6b VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSN0 botN0 mag0i levelN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN0 botN0 mag0b VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN1 botN1 mag1i levelN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN1 botN1 mag1b VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN2 botN2 mag2i levelN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN2 botN2 mag2b VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN3 botN3 mag3i levelN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN3 botN3 mag3b VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN4 botN4 mag4i levelN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRN4 botN4 mag4b VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSN5 botN5 mag5i levelN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRN5 botN5 mag5b VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSN6 botN6 mag6i levelN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRN6 botN6 mag6b VDACL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94

* drivers for both arrays
XD0 VDD VSS mag0 mag0b mag0i dac_driver
XD1 VDD VSS mag1 mag1b mag1i dac_driver
XD2 VDD VSS mag2 mag2b mag2i dac_driver
XD3 VDD VSS mag3 mag3b mag3i dac_driver
XD4 VDD VSS mag4 mag4b mag4i dac_driver
XD5 VDD VSS mag5 mag5b mag5i dac_driver
XD6 VDD VSS mag6 mag6b mag6i dac_driver
XDS VDD VSS sign signb signi dac_driver

* estimated wiring
* bottom plates to substrate about 5 % of the group
C_wire_p0 botP0 VSS 2f
C_wire_p1 botP1 VSS 2f
C_wire_p2 botP2 VSS 4f
C_wire_p3 botP3 VSS 8f
C_wire_p4 botP4 VSS 16f
C_wire_p5 botP5 VSS 32f
C_wire_p6 botP6 VSS 64f
C_wire_levelp levelP VSS 20f
C_wire_n0 botN0 VSS 2f
C_wire_n1 botN1 VSS 2f
C_wire_n2 botN2 VSS 4f
C_wire_n3 botN3 VSS 8f
C_wire_n4 botN4 VSS 16f
C_wire_n5 botN5 VSS 32f
C_wire_n6 botN6 VSS 64f
C_wire_leveln levelN VSS 20f
* virtual-ground wiring
C_wire_vgp VGP VSS 50f
C_wire_vgn VGN VSS 50f

.ends dac

* both phases of a control
.subckt dac_driver VDD VSS in outb out
XN1 outb in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1 outb in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN2 out outb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 out outb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends dac_driver
