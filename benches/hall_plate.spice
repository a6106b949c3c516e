* hall_plate: testbench model of the spinning-current Hall plate

* Four 600 ohm arms at 27 C rising 0.3 %/C, contact capacitance, a Hall
* term of 100 V/AT times the plate's own bias current, and an offset for
* each of the four bias directions (o1 to o4, volts at 1 mA), so the model
* needs no phase signal. v(FIELD) is the field in tesla. v(NOISE) is an
* input-referred noise voltage, added to the Hall term as it is at 1 mA.

.subckt hall_plate A B C D FIELD NOISE o1=0 o2=0 o3=0 o4=0
.param sens=100 iunit=1m ismooth=1u
.param rarm={600*(1+3e-3*(temper-27))}

* contact current probes
Vca A ai 0
Vcb B bi 0
Vcc C ci 0
Vcd D di 0

* arms
Rab ax bx {rarm}
Rbc bx cx {rarm}
Rcd cx dx {rarm}
Rda dx ax {rarm}

* Hall and offset terms in series with each contact
* ix is the bias current along A to C, iy along B to D
Bha ai ax V = -(sens*v(FIELD)+v(NOISE)/iunit)*(i(Vcb)-i(Vcd))/4
+ - o2*pos((i(Vcb)-i(Vcd))/2)/2 + o4*pos((i(Vcd)-i(Vcb))/2)/2
Bhb bi bx V = (sens*v(FIELD)+v(NOISE)/iunit)*(i(Vca)-i(Vcc))/4
+ + o1*pos((i(Vca)-i(Vcc))/2)/2 - o3*pos((i(Vcc)-i(Vca))/2)/2
Bhc ci cx V = (sens*v(FIELD)+v(NOISE)/iunit)*(i(Vcb)-i(Vcd))/4
+ + o2*pos((i(Vcb)-i(Vcd))/2)/2 - o4*pos((i(Vcd)-i(Vcb))/2)/2
Bhd di dx V = -(sens*v(FIELD)+v(NOISE)/iunit)*(i(Vca)-i(Vcc))/4
+ - o1*pos((i(Vca)-i(Vcc))/2)/2 + o3*pos((i(Vcc)-i(Vca))/2)/2

* contact capacitance of the n-well plate
Cja A 0 1p
Cjb B 0 1p
Cjc C 0 1p
Cjd D 0 1p

.func pos(x) {(x+sqrt(x*x+ismooth*ismooth))/2/iunit}
.ends hall_plate
