* comparator: input swap, two-stage PMOS preamp, StrongARM latch and SR latch

.subckt comparator VDD VSS IB_CMP CMPP CMPN latch swap DOUT

* bias
* long diode, about 0.7 V at 10 uA
XMN0 IB_CMP IB_CMP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 pref IB_CMP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low threshold, 0.3 V of tail room at ss_cold and 1.62 V
XMP0 pref pref VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* four units, 40 uA a stage
XMP1 tail pref VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=4
XMP2 tail2 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=4

* swap driver
* minimum inverters, two switch gates each
XMW1 straight swap VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW2 straight swap VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMW3 crossed straight VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4 crossed straight VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input swap
* swap moves only between decisions, so the switches need no non-overlap
* low threshold, settle the gates in a few ns with little junction
XCH1 CMPP straight gatep VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH2 CMPN straight gaten VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH3 CMPP crossed gaten VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH4 CMPN crossed gatep VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first preamp stage
* 600 um2 a device for 0.58 mV sigma; well on VDD keeps the pair out of triode at ff 125 C
XMPP outm gatep tail VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=600 nf=24 ad=87 as=94.25 pd=607 ps=657.5
XMPN outp gaten tail VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=600 nf=24 ad=87 as=94.25 pd=607 ps=657.5
* 25 kohm for 0.5 V out and a gain near 7; 150 um2 for 0.15 mV sigma
XRP outp VSS VSS sky130_fd_pr__res_high_po W=1.41 L=108
XRM outm VSS VSS sky130_fd_pr__res_high_po W=1.41 L=108

* second preamp stage
* 96 um2 a device, 0.2 mV sigma at the inputs after the first stage
XMQP out2m outp tail2 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=96 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74
XMQN out2p outm tail2 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=96 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74
* first stage's loads, so the latch sits at the same 0.5 V
XRP2 out2p VSS VSS sky130_fd_pr__res_high_po W=1.41 L=108
XRM2 out2m VSS VSS sky130_fd_pr__res_high_po W=1.41 L=108

* StrongARM latch, evaluates while latch is high
* over 1 V of gate drive on the 0.5 V preamp outputs
XML1 set_side out2m stail VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XML2 reset_side out2p stail VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* narrow tail first for a low overdrive, wide one two gate delays after the reset
XML0 stail latchb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XML11 stail lateb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* low threshold, regenerates at ss_cold and 1.62 V
XML3 set reset set_side VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML4 reset set reset_side VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML5 set reset VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML6 reset set VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* neutralising devices
* copies of XML3 and XML4 cancel the gate coupling that would start the race the wrong way
XML12 set_side set set_side VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML13 reset_side reset reset_side VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* resets
* released after the narrow tail opens, so the pair's channel charge comes through them
XML7 set clkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML8 reset clkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML9 set_side clkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML10 reset_side clkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch output buffers
* one inverter on each output, so the SR state loads set and reset alike
XMB1 setb set VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 setb set VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3 resetb reset VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 resetb reset VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR latch of NAND gates
* each node drives one gate
XMS1 q setb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 q qb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 q setb sq VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 sq qb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 qb resetb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6 qb q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 qb resetb sqb VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 sqb q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
* for the logic input and about 20 fF of wiring
XMO1 DOUT qb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2 DOUT qb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch clock driver
* latchb opens the narrow tail, clkb releases the resets and lateb opens the wide tail
XMD1 latchb latch VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 latchb latch VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 clk latchb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 clk latchb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5 clkb clk VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6 clkb clk VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD7 late clkb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD8 late clkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD9 lateb late VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD10 lateb late VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wiring
C_wire_cmpp CMPP VSS 20f
C_wire_cmpn CMPN VSS 20f
C_wire_gatep gatep VSS 10f
C_wire_gaten gaten VSS 10f
C_wire_outp outp VSS 10f
C_wire_outm outm VSS 10f
C_wire_out2p out2p VSS 10f
C_wire_out2m out2m VSS 10f
C_wire_set set VSS 5f
C_wire_reset reset VSS 5f
C_wire_latchb latchb VSS 5f
C_wire_clkb clkb VSS 10f
C_wire_lateb lateb VSS 5f
C_wire_dout DOUT VSS 10f

.ends comparator
