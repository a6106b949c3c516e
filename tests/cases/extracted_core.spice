* a small extracted netlist in the form signoff extract writes
.subckt core VDD VSS VGP out chop
X0 tail VGP out VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X1 out VGP tail VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=1
X2 vpr vpr qy qy sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 qy vpr vpr qy sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 vpr vpr qy qy sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X8 tail tail tail VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=40 ps=300 w=20 l=1
X5 VDD mid VSS sky130_fd_pr__res_high_po_0p35 l=30
X6 mid vcm VSS sky130_fd_pr__res_high_po_0p35 l=30
X7 vcm VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw0 VGP chop 5e-16
Cw1 tail out 4e-16
Cw2 mid tail 2e-15
.ends core
