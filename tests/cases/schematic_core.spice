* the schematic of the small extracted netlist
.subckt core VDD VSS VGP out chop
XP out VGP tail VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=2
XQ vpr vpr qy qy sky130_fd_pr__nfet_01v8 L=0.5 W=10 m=3
XR VDD vcm VSS sky130_fd_pr__res_high_po W=0.35 L=60
XC vcm VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends core
