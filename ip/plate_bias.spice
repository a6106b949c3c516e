* plate_bias: 1 mA plate source and the bias currents of the amplifier and comparator

.subckt plate_bias VDD VSS IREF IPLATE IB_OTA IB_CMP

* reference diode
* uncascoded (a cascode went into triode at ff 125 C), L=4 holds the drain-voltage error under 1 %
XP1 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=16 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64

* cascode gate
* no cascode on XP3, which with PC on its gate had a zero-current state
XP3 nbias IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=16 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
* long NMOS mirror returns the 10 uA to the PC diode
XN1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 PC nbias VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W/L of 1/3 (unit 4) sets the mirror drains near the diode's voltage, 0.5 V compliance at 1.62 V
XP5 PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* plate source, 100 units
XP6 xpl IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=16 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64 m=100
XP7 IPLATE PC xpl VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 m=100

* amplifier bias, 2 units
XP8 xota IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=16 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64 m=2
XP9 IB_OTA PC xota VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 m=2

* comparator bias, 1 unit
XP10 xcmp IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=16 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
XP11 IB_CMP PC xcmp VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* mirror gate decoupling
XC1 IREF VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* estimated wiring
C_wire_pl IPLATE VSS 300f
C_wire_ref IREF VSS 50f

.ends plate_bias
