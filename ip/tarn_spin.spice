* tarn_spin: top level, the six analog blocks and the logic

* The logic runs in Icarus through d_cosim. The testbench defines the model
* tarn_spin_logic, because only the deck knows where the compiled logic is.

.subckt tarn_spin VDD VSS IREF VDACL VDACH clk rst_n A B C D OUTP OUTN

* analog blocks
Xbias VDD VSS IREF IPLATE IB_OTA IB_CMP plate_bias
Xmatrix VDD VSS IPLATE A B C D SENP SENN top0 top1 top2 top3 bot0 bot1 bot2 bot3
+ sense0 sense1 sense2 sense3 spin_matrix
Xamp VDD VSS IB_OTA SENP SENN VGP VGN AMPP AMPN chop rst OTAP OTAN OTAP OTAN ccia_core
Xdac VDD VSS VGP VGN VDACL VDACH sign mag0 mag1 mag2 mag3 mag4 mag5 mag6 dac
Xdemod VDD VSS AMPP AMPN OUTP OUTN track0 track1 track2 track3 otrack pre
+ share0 share1 share2 share3 share4 share5 CMPP CMPN demod
Xcmp VDD VSS IB_CMP CMPP CMPN latch swap DOUT comparator

* logic
* d_cosim lists each bus most significant bit first
Ainputs [clk rst_n DOUT] [dclk drst_n dcmp] tarn_spin_sense
Alogic [dclk drst_n dcmp]
+ [dtop3 dtop2 dtop1 dtop0 dbot3 dbot2 dbot1 dbot0 dsense3 dsense2 dsense1 dsense0
+ dchop drst dsign dmag6 dmag5 dmag4 dmag3 dmag2 dmag1 dmag0
+ dtrack3 dtrack2 dtrack1 dtrack0 dotrack dpre dshare5 dshare4 dshare3 dshare2 dshare1 dshare0
+ dlatch dswap] tarn_spin_logic
Aoutputs
+ [dtop3 dtop2 dtop1 dtop0 dbot3 dbot2 dbot1 dbot0 dsense3 dsense2 dsense1 dsense0
+ dchop drst dsign dmag6 dmag5 dmag4 dmag3 dmag2 dmag1 dmag0
+ dtrack3 dtrack2 dtrack1 dtrack0 dotrack dpre dshare5 dshare4 dshare3 dshare2 dshare1 dshare0
+ dlatch dswap]
+ [top3 top2 top1 top0 bot3 bot2 bot1 bot0 sense3 sense2 sense1 sense0
+ chop rst sign mag6 mag5 mag4 mag3 mag2 mag1 mag0
+ track3 track2 track1 track0 otrack pre share5 share4 share3 share2 share1 share0 latch swap] tarn_spin_drive

.ends tarn_spin

* bridges: thresholds and levels follow the supply; the blocks' own drivers make the real edges
.model tarn_spin_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model tarn_spin_drive dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
