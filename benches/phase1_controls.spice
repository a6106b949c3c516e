* phase1_controls: every control held in phase 1, bias A to C, sense B and D, choppers straight,
* both phase-1 copies and the output track-and-hold connected

Vtop0 top0 0 {vsup}
Vtop1 top1 0 0
Vtop2 top2 0 0
Vtop3 top3 0 0
Vbot0 bot0 0 0
Vbot1 bot1 0 0
Vbot2 bot2 0 {vsup}
Vbot3 bot3 0 0
Vsense0 sense0 0 {vsup}
Vsense1 sense1 0 0
Vsense2 sense2 0 0
Vsense3 sense3 0 0
Vchop chop 0 {vsup}
Vrst rst 0 0
Vsign sign 0 0
Vmag0 mag0 0 0
Vmag1 mag1 0 0
Vmag2 mag2 0 0
Vmag3 mag3 0 0
Vmag4 mag4 0 0
Vmag5 mag5 0 0
Vmag6 mag6 0 0
Vtrack0 track0 0 {vsup}
Vtrack1 track1 0 0
Vtrack2 track2 0 0
Vtrack3 track3 0 0
Votrack otrack 0 {vsup}
Vpre pre 0 0
Vshare0 share0 0 0
Vshare1 share1 0 0
Vshare2 share2 0 0
Vshare3 share3 0 0
Vshare4 share4 0 0
Vshare5 share5 0 0
Vlatch latch 0 0
Vswap swap 0 0
