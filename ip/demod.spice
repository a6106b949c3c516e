* demod: held phase copies, decision sharing and output hold

.subckt demod VDD VSS AMPP AMPN OUTP OUTN track0 track1 track2 track3 otrack pre
+ share0 share1 share2 share3 share4 share5 CMPP CMPN

* track drivers
* each sized for four 1 um switch gates
* track0
XDtrack01 track0_b track0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDtrack02 track0_b track0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDtrack03 trk0 track0_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDtrack04 trk0 track0_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track1
XDtrack11 track1_b track1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDtrack12 track1_b track1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDtrack13 trk1 track1_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDtrack14 trk1 track1_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track2
XDtrack21 track2_b track2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDtrack22 track2_b track2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDtrack23 trk2 track2_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDtrack24 trk2 track2_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track3
XDtrack31 track3_b track3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDtrack32 track3_b track3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDtrack33 trk3 track3_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDtrack34 trk3 track3_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output track driver
* twice as strong, for the transmission gates
XDotrack1 otrack_b otrack VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDotrack2 otrack_b otrack VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDotrack3 otrk otrack_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDotrack4 otrk otrack_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* equaliser driver
* strong pull-down, so the equaliser opens before a share switch closes
XDpre1 pre_b pre VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDpre2 pre_b pre VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDpre3 eq pre_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDpre4 eq pre_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* share drivers
* A long PMOS pulls each share gate up, so a share switch closes only after pre has opened.
* Otherwise the equaliser would short the held difference while the edges overlap.
* share0
XDshare01 share0_b share0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDshare02 share0_b share0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDshare03 sh0 share0_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDshare04 sh0 share0_b VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* share1
XDshare11 share1_b share1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDshare12 share1_b share1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDshare13 sh1 share1_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDshare14 sh1 share1_b VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* share2
XDshare21 share2_b share2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDshare22 share2_b share2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDshare23 sh2 share2_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDshare24 sh2 share2_b VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* share3
XDshare31 share3_b share3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDshare32 share3_b share3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDshare33 sh3 share3_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDshare34 sh3 share3_b VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* share4
XDshare41 share4_b share4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDshare42 share4_b share4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDshare43 sh4 share4_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDshare44 sh4 share4_b VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* share5
XDshare51 share5_b share5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDshare52 share5_b share5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDshare53 sh5 share5_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDshare54 sh5 share5_b VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase copies A and B
* phase 1
* 1 um settles a hold in 55 ns of the 470 ns window even at ss, 1.62 V, -40 C
XT1ap AMPP trk0 hold1ap VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1an AMPN trk0 hold1an VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1bp AMPP trk0 hold1bp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1bn AMPN trk0 hold1bn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 pF keeps kT/C under 1 uV rms at the input
XC1ap hold1ap VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC1an hold1an VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC1bp hold1bp VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC1bn hold1bn VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
* phase 2
XT2ap AMPP trk1 hold2ap VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2an AMPN trk1 hold2an VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2bp AMPP trk1 hold2bp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2bn AMPN trk1 hold2bn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2ap hold2ap VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC2an hold2an VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC2bp hold2bp VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC2bn hold2bn VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
* phase 3
XT3ap AMPP trk2 hold3ap VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3an AMPN trk2 hold3an VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3bp AMPP trk2 hold3bp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3bn AMPN trk2 hold3bn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3ap hold3ap VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC3an hold3an VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC3bp hold3bp VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC3bn hold3bn VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
* phase 4
XT4ap AMPP trk3 hold4ap VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4an AMPN trk3 hold4an VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4bp AMPP trk3 hold4bp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4bn AMPN trk3 hold4bn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4ap hold4ap VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC4an hold4an VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC4bp hold4bp VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC4bn hold4bn VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7

* decision sharing
* Each line joins held capacitors crosswise, so the common field term cancels before the preamp.
* Two-value decisions keep 0.40 of their V_os at the preamp gates, four-value decisions 0.57.
* share0, V1 - V2
* minimum low-threshold switches, the nodes stay near 0.6 V
XS1ap hold1ap sh0 CMPP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2an hold2an sh0 CMPP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1an hold1an sh0 CMPN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2ap hold2ap sh0 CMPN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* share1, V3 - V4
XS3ap hold3ap sh1 CMPP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4an hold4an sh1 CMPP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3an hold3an sh1 CMPN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4ap hold4ap sh1 CMPN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* share2, V4 - V3
XS3an_reverse hold3an sh2 CMPP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4ap_reverse hold4ap sh2 CMPP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3ap_reverse hold3ap sh2 CMPN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4an_reverse hold4an sh2 CMPN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* share3, V1 - V4
XS1bp hold1bp sh3 CMPP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4bn hold4bn sh3 CMPP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1bn hold1bn sh3 CMPN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4bp hold4bp sh3 CMPN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* share4, V2 - V3
XS2bp hold2bp sh4 CMPP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3bn hold3bn sh4 CMPP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2bn hold2bn sh4 CMPN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3bp hold3bp sh4 CMPN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* share5, V3 - V2
XS2bn_reverse hold2bn sh5 CMPP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3bp_reverse hold3bp sh5 CMPP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2bp_reverse hold2bp sh5 CMPN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3bn_reverse hold3bn sh5 CMPN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator input equaliser
* 2 um settles the preamp gates in well under a clock
XEQ CMPP eq CMPN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output track-and-hold
* under 8 kohm from 0.35 to 0.85 V settles the 2 pF pin in 20 ns, and larger adds pedestal
XONP AMPP otrk OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOPP AMPP otrack_b OUTP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XONN AMPN otrk OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOPN AMPN otrack_b OUTN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* small, so the amplifier load stays near the pin load and the copies
XCOP OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCON OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* estimated wiring
C_wire_ampp AMPP VSS 30f
C_wire_ampn AMPN VSS 30f
C_wire_outp OUTP VSS 20f
C_wire_outn OUTN VSS 20f
C_wire_cmpp CMPP VSS 30f
C_wire_cmpn CMPN VSS 30f
C_wire_hold1ap hold1ap VSS 5f
C_wire_hold1an hold1an VSS 5f
C_wire_hold1bp hold1bp VSS 5f
C_wire_hold1bn hold1bn VSS 5f
C_wire_hold2ap hold2ap VSS 5f
C_wire_hold2an hold2an VSS 5f
C_wire_hold2bp hold2bp VSS 5f
C_wire_hold2bn hold2bn VSS 5f
C_wire_hold3ap hold3ap VSS 5f
C_wire_hold3an hold3an VSS 5f
C_wire_hold3bp hold3bp VSS 5f
C_wire_hold3bn hold3bn VSS 5f
C_wire_hold4ap hold4ap VSS 5f
C_wire_hold4an hold4an VSS 5f
C_wire_hold4bp hold4bp VSS 5f
C_wire_hold4bn hold4bn VSS 5f

.ends demod
