* spin_matrix: bias and sense switches of the four-contact Hall plate

.subckt spin_matrix VDD VSS IPLATE A B C D SENP SENN top0 top1 top2 top3 bot0 bot1 bot2 bot3
+ sense0 sense1 sense2 sense3

* bias source switches
* 0.5 V (cold) to 0.85 V (hot) on the top contact, NMOS and lvt PMOS under 60 ohm at every corner
XT0N IPLATE t0 A VSS sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XT0P IPLATE t0b A VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
XT1N IPLATE t1 B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XT1P IPLATE t1b B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
XT2N IPLATE t2 C VSS sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XT2P IPLATE t2b C VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
XT3N IPLATE t3 D VSS sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XT3P IPLATE t3b D VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* bias sink switches
* 30 ohm at ss 125 C
XB0 A b0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XB1 B b1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XB2 C b2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XB3 D b3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7

* sense pair of each phase
* about 110 ohm at tt, the two in series add 2 nV/rtHz to the plate's 3.2
XS1P B s0 SENP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XS1N D s0 SENN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XS2P C s1 SENP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XS2N A s1 SENN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XS3P D s2 SENP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XS3N B s2 SENN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XS4P A s3 SENP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XS4N C s3 SENN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* switch drivers
XDT0 VDD VSS top0 t0b t0 spin_driver
XDT1 VDD VSS top1 t1b t1 spin_driver
XDT2 VDD VSS top2 t2b t2 spin_driver
XDT3 VDD VSS top3 t3b t3 spin_driver
XDB0 VDD VSS bot0 b0b b0 spin_driver
XDB1 VDD VSS bot1 b1b b1 spin_driver
XDB2 VDD VSS bot2 b2b b2 spin_driver
XDB3 VDD VSS bot3 b3b b3 spin_driver
XDS0 VDD VSS sense0 s0b s0 spin_driver
XDS1 VDD VSS sense1 s1b s1 spin_driver
XDS2 VDD VSS sense2 s2b s2 spin_driver
XDS3 VDD VSS sense3 s3b s3 spin_driver

* contact and sense wiring
C_wire_a A VSS 100f
C_wire_b B VSS 100f
C_wire_c C VSS 100f
C_wire_d D VSS 100f
C_wire_sp SENP VSS 50f
C_wire_sn SENN VSS 50f

.ends spin_matrix

* two-inverter switch driver
.subckt spin_driver VDD VSS in outb out
* first stage drives the 0.6 pF PMOS gate and the second stage in about 1 ns
XN1 outb in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 outb in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 out outb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 out outb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends spin_driver
