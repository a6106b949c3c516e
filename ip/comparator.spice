* comparator: resistively loaded PMOS preamp, StrongARM latch and SR latch

.subckt comparator VDD VSS IB_CMP CMPP CMPN latch DOUT

* bias from IB_CMP
* long NMOS diode, about 0.7 V at 10 uA, keeps the pin well below VDD - 0.5 V
XMN0 IB_CMP IB_CMP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:1 copy feeding the PMOS reference
XMN1 pref IB_CMP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low-threshold diode so the tail keeps 0.3 V of drain room at ss, 1.62 V, input 0.7 V
XMP0 pref pref VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* tail, four units for 40 uA
XMP1 tail pref VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=4

* preamp pair
* 600 um2 a device puts the pair's offset near 0.6 mV (the kit's Avt is 10.9 mV um for this device)
* and keeps its gate near 1.3 pF, close to the 1 pF of the two hold capacitors that it shares with.
* The pair sits in its own well tied to the tail to save body effect.
XMPP outm CMPP tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=600 nf=24 ad=87 as=94.25 pd=607 ps=657.5
XMPN outp CMPN tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=600 nf=24 ad=87 as=94.25 pd=607 ps=657.5

* preamp loads
* 25 kohm at 20 uA gives a 0.5 V output and a gain near 8.
* 150 um2 of poly keeps their mismatch near 0.1 mV at the input.
XRP outp VSS VSS sky130_fd_pr__res_high_po W=1.41 L=108
XRM outm VSS VSS sky130_fd_pr__res_high_po W=1.41 L=108

* StrongARM latch, evaluates while latch is high
* low-threshold inputs because the preamp output sits near 0.5 V
* 24 um2 keeps their offset near 0.2 mV at the input.
XML1 pside outp stail VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XML2 mside outm stail VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* tail switch
XML0 stail clk VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* regeneration, short channels for speed
XML3 setb resetb pside VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML4 resetb setb mside VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML5 setb resetb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML6 resetb setb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset of outputs and inner nodes to VDD
XML7 setb clk VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML8 resetb clk VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML9 pside clk VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML10 mside clk VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch outputs buffered so the SR state never loads setb and resetb unequally
* (that asymmetry showed as 0.2 mV of hysteresis at the input)
XMB1 set setb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 set setb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3 reset resetb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 reset resetb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR latch of two NOR gates, holds while set and reset are both low
* minimum devices, each node drives one gate
XMS1 sq reset VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 q qb sq VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 q reset VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4 q qb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5 sqb set VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6 qb q sqb VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 qb set VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS8 qb q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffer
* drives the logic input and wiring, about 20 fF
XMO1 DOUT qb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2 DOUT qb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch clock driver
* first stage minimum, second sized for the tail switch and four reset devices (about 30 fF)
XMD1 clkb latch VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 clkb latch VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3 clk clkb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4 clk clkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* estimated wiring
C_wire_cmpp CMPP VSS 20f
C_wire_cmpn CMPN VSS 20f
C_wire_outp outp VSS 10f
C_wire_outm outm VSS 10f
C_wire_setb setb VSS 5f
C_wire_resetb resetb VSS 5f
C_wire_clk clk VSS 10f
C_wire_dout DOUT VSS 10f

.ends comparator
