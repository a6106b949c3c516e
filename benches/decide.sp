demod and comparator decisions from held phase values

.include ../ip/demod.spice
.include ../ip/comparator.spice

* The amplifier is stood in for by a Thevenin source of 33 kohm and its 0.3 pF output node.
* 33 kohm is its closed-loop output resistance 1/(beta gm), so the copies switched in at clock 8
* and the pins at clock 12 settle with the amplifier's own time constant, about 120 ns.
* Phase values V_k = F + V_os3 + V_os1, F + V_os3 - V_os1, F - V_os3 + V_os2, F - V_os3 - V_os2
* (mV, differential at the amplifier output, 2.5 mV = 1 LSB). Each case runs a settling cycle and
* three counted cycles. The settling cycle is there because a 300 mV field step between cases
* leaves part of the previous phase on the copies at the hold, which would swamp a one-LSB
* difference for one cycle.
*   case                                           F  V_os1  V_os2  V_os3    CM  s1 s2 s3
*   V_os3 of one LSB against V_os1 = -30 uV       100     -3    -20    2.5  0.60   -  -  +
*   the same, mirrored                           -100      3     20   -2.5  0.60   +  +  -
*   40 mT with one-LSB offsets                    400    2.5   -2.5    2.5  0.65   +  -  +
*   the same at -40 mT                           -400   -2.5    2.5   -2.5  0.55   -  +  -
*   small s3 after a large s2                     100   -2.5     40   -2.5  0.60   -  +  -
*   small s2 after a large s1                    -100     40   -2.5    2.5  0.60   +  -  +
* Expected signs are the signs of V_os1, V_os2 and V_os3. Within a cycle the comparator decides
* s2, s3 and then s1, so every case has a counted decision that follows one of the other sign,
* and in the last two cases that one is 16 times larger.

.param ramp=33k
.param t=62.5n

* supplies and bias
Vddd vddd 0 {vdd}
Vddc vddc 0 {vdd}
Ibias vddc ibcmp 10u

* amplifier stand-in
* Each phase opens with 20 ns at minus the old value, which is what the output chopper flip does.
Vsrcp srcp 0 PWL(
+ 0n 0.64975 1000n 0.64975 1000.1n 0.55025 1020n 0.55025 1020.1n 0.65275 2000n 0.65275
+ 2000.1n 0.54725 2020n 0.54725 2020.1n 0.63875 3000n 0.63875 3000.1n 0.56125 3020n 0.56125
+ 3020.1n 0.65875 4000n 0.65875 4000.1n 0.54125 4020n 0.54125 4020.1n 0.64975 5000n 0.64975
+ 5000.1n 0.55025 5020n 0.55025 5020.1n 0.65275 6000n 0.65275 6000.1n 0.54725 6020n 0.54725
+ 6020.1n 0.63875 7000n 0.63875 7000.1n 0.56125 7020n 0.56125 7020.1n 0.65875 8000n 0.65875
+ 8000.1n 0.54125 8020n 0.54125 8020.1n 0.64975 9000n 0.64975 9000.1n 0.55025 9020n 0.55025
+ 9020.1n 0.65275 10000n 0.65275 10000.1n 0.54725 10020n 0.54725 10020.1n 0.63875 11000n 0.63875
+ 11000.1n 0.56125 11020n 0.56125 11020.1n 0.65875 12000n 0.65875 12000.1n 0.54125 12020n 0.54125
+ 12020.1n 0.64975 13000n 0.64975 13000.1n 0.55025 13020n 0.55025 13020.1n 0.65275 14000n 0.65275
+ 14000.1n 0.54725 14020n 0.54725 14020.1n 0.63875 15000n 0.63875 15000.1n 0.56125 15020n 0.56125
+ 15020.1n 0.65875 16000n 0.65875 16000.1n 0.54125 16020n 0.54125 16020.1n 0.55025 17000n 0.55025
+ 17000.1n 0.64975 17020n 0.64975 17020.1n 0.54725 18000n 0.54725 18000.1n 0.65275 18020n 0.65275
+ 18020.1n 0.56125 19000n 0.56125 19000.1n 0.63875 19020n 0.63875 19020.1n 0.54125 20000n 0.54125
+ 20000.1n 0.65875 20020n 0.65875 20020.1n 0.55025 21000n 0.55025 21000.1n 0.64975 21020n 0.64975
+ 21020.1n 0.54725 22000n 0.54725 22000.1n 0.65275 22020n 0.65275 22020.1n 0.56125 23000n 0.56125
+ 23000.1n 0.63875 23020n 0.63875 23020.1n 0.54125 24000n 0.54125 24000.1n 0.65875 24020n 0.65875
+ 24020.1n 0.55025 25000n 0.55025 25000.1n 0.64975 25020n 0.64975 25020.1n 0.54725 26000n 0.54725
+ 26000.1n 0.65275 26020n 0.65275 26020.1n 0.56125 27000n 0.56125 27000.1n 0.63875 27020n 0.63875
+ 27020.1n 0.54125 28000n 0.54125 28000.1n 0.65875 28020n 0.65875 28020.1n 0.55025 29000n 0.55025
+ 29000.1n 0.64975 29020n 0.64975 29020.1n 0.54725 30000n 0.54725 30000.1n 0.65275 30020n 0.65275
+ 30020.1n 0.56125 31000n 0.56125 31000.1n 0.63875 31020n 0.63875 31020.1n 0.54125 32000n 0.54125
+ 32000.1n 0.70875 32020n 0.70875 32020.1n 0.8525 33000n 0.8525 33000.1n 0.4475 33020n 0.4475
+ 33020.1n 0.85 34000n 0.85 34000.1n 0.45 34020n 0.45 34020.1n 0.8475 35000n 0.8475
+ 35000.1n 0.4525 35020n 0.4525 35020.1n 0.85 36000n 0.85 36000.1n 0.45 36020n 0.45
+ 36020.1n 0.8525 37000n 0.8525 37000.1n 0.4475 37020n 0.4475 37020.1n 0.85 38000n 0.85
+ 38000.1n 0.45 38020n 0.45 38020.1n 0.8475 39000n 0.8475 39000.1n 0.4525 39020n 0.4525
+ 39020.1n 0.85 40000n 0.85 40000.1n 0.45 40020n 0.45 40020.1n 0.8525 41000n 0.8525
+ 41000.1n 0.4475 41020n 0.4475 41020.1n 0.85 42000n 0.85 42000.1n 0.45 42020n 0.45
+ 42020.1n 0.8475 43000n 0.8475 43000.1n 0.4525 43020n 0.4525 43020.1n 0.85 44000n 0.85
+ 44000.1n 0.45 44020n 0.45 44020.1n 0.8525 45000n 0.8525 45000.1n 0.4475 45020n 0.4475
+ 45020.1n 0.85 46000n 0.85 46000.1n 0.45 46020n 0.45 46020.1n 0.8475 47000n 0.8475
+ 47000.1n 0.4525 47020n 0.4525 47020.1n 0.85 48000n 0.85 48000.1n 0.35 48020n 0.35
+ 48020.1n 0.3475 49000n 0.3475 49000.1n 0.7525 49020n 0.7525 49020.1n 0.35 50000n 0.35
+ 50000.1n 0.75 50020n 0.75 50020.1n 0.3525 51000n 0.3525 51000.1n 0.7475 51020n 0.7475
+ 51020.1n 0.35 52000n 0.35 52000.1n 0.75 52020n 0.75 52020.1n 0.3475 53000n 0.3475
+ 53000.1n 0.7525 53020n 0.7525 53020.1n 0.35 54000n 0.35 54000.1n 0.75 54020n 0.75
+ 54020.1n 0.3525 55000n 0.3525 55000.1n 0.7475 55020n 0.7475 55020.1n 0.35 56000n 0.35
+ 56000.1n 0.75 56020n 0.75 56020.1n 0.3475 57000n 0.3475 57000.1n 0.7525 57020n 0.7525
+ 57020.1n 0.35 58000n 0.35 58000.1n 0.75 58020n 0.75 58020.1n 0.3525 59000n 0.3525
+ 59000.1n 0.7475 59020n 0.7475 59020.1n 0.35 60000n 0.35 60000.1n 0.75 60020n 0.75
+ 60020.1n 0.3475 61000n 0.3475 61000.1n 0.7525 61020n 0.7525 61020.1n 0.35 62000n 0.35
+ 62000.1n 0.75 62020n 0.75 62020.1n 0.3525 63000n 0.3525 63000.1n 0.7475 63020n 0.7475
+ 63020.1n 0.35 64000n 0.35 64000.1n 0.8 64020n 0.8 64020.1n 0.6475 65000n 0.6475
+ 65000.1n 0.5525 65020n 0.5525 65020.1n 0.65 66000n 0.65 66000.1n 0.55 66020n 0.55
+ 66020.1n 0.67125 67000n 0.67125 67000.1n 0.52875 67020n 0.52875 67020.1n 0.63125 68000n 0.63125
+ 68000.1n 0.56875 68020n 0.56875 68020.1n 0.6475 69000n 0.6475 69000.1n 0.5525 69020n 0.5525
+ 69020.1n 0.65 70000n 0.65 70000.1n 0.55 70020n 0.55 70020.1n 0.67125 71000n 0.67125
+ 71000.1n 0.52875 71020n 0.52875 71020.1n 0.63125 72000n 0.63125 72000.1n 0.56875 72020n 0.56875
+ 72020.1n 0.6475 73000n 0.6475 73000.1n 0.5525 73020n 0.5525 73020.1n 0.65 74000n 0.65
+ 74000.1n 0.55 74020n 0.55 74020.1n 0.67125 75000n 0.67125 75000.1n 0.52875 75020n 0.52875
+ 75020.1n 0.63125 76000n 0.63125 76000.1n 0.56875 76020n 0.56875 76020.1n 0.6475 77000n 0.6475
+ 77000.1n 0.5525 77020n 0.5525 77020.1n 0.65 78000n 0.65 78000.1n 0.55 78020n 0.55
+ 78020.1n 0.67125 79000n 0.67125 79000.1n 0.52875 79020n 0.52875 79020.1n 0.63125 80000n 0.63125
+ 80000.1n 0.56875 80020n 0.56875 80020.1n 0.57125 81000n 0.57125 81000.1n 0.62875 81020n 0.62875
+ 81020.1n 0.53125 82000n 0.53125 82000.1n 0.66875 82020n 0.66875 82020.1n 0.5475 83000n 0.5475
+ 83000.1n 0.6525 83020n 0.6525 83020.1n 0.55 84000n 0.55 84000.1n 0.65 84020n 0.65
+ 84020.1n 0.57125 85000n 0.57125 85000.1n 0.62875 85020n 0.62875 85020.1n 0.53125 86000n 0.53125
+ 86000.1n 0.66875 86020n 0.66875 86020.1n 0.5475 87000n 0.5475 87000.1n 0.6525 87020n 0.6525
+ 87020.1n 0.55 88000n 0.55 88000.1n 0.65 88020n 0.65 88020.1n 0.57125 89000n 0.57125
+ 89000.1n 0.62875 89020n 0.62875 89020.1n 0.53125 90000n 0.53125 90000.1n 0.66875 90020n 0.66875
+ 90020.1n 0.5475 91000n 0.5475 91000.1n 0.6525 91020n 0.6525 91020.1n 0.55 92000n 0.55
+ 92000.1n 0.65 92020n 0.65 92020.1n 0.57125 93000n 0.57125 93000.1n 0.62875 93020n 0.62875
+ 93020.1n 0.53125 94000n 0.53125 94000.1n 0.66875 94020n 0.66875 94020.1n 0.5475 95000n 0.5475
+ 95000.1n 0.6525 95020n 0.6525 95020.1n 0.55 96000n 0.55 96000.1n 0.65 96020n 0.65
+ 96020.1n 0.57125 97000n 0.57125)
Vsrcn srcn 0 PWL(
+ 0n 0.55025 1000n 0.55025 1000.1n 0.64975 1020n 0.64975 1020.1n 0.54725 2000n 0.54725
+ 2000.1n 0.65275 2020n 0.65275 2020.1n 0.56125 3000n 0.56125 3000.1n 0.63875 3020n 0.63875
+ 3020.1n 0.54125 4000n 0.54125 4000.1n 0.65875 4020n 0.65875 4020.1n 0.55025 5000n 0.55025
+ 5000.1n 0.64975 5020n 0.64975 5020.1n 0.54725 6000n 0.54725 6000.1n 0.65275 6020n 0.65275
+ 6020.1n 0.56125 7000n 0.56125 7000.1n 0.63875 7020n 0.63875 7020.1n 0.54125 8000n 0.54125
+ 8000.1n 0.65875 8020n 0.65875 8020.1n 0.55025 9000n 0.55025 9000.1n 0.64975 9020n 0.64975
+ 9020.1n 0.54725 10000n 0.54725 10000.1n 0.65275 10020n 0.65275 10020.1n 0.56125 11000n 0.56125
+ 11000.1n 0.63875 11020n 0.63875 11020.1n 0.54125 12000n 0.54125 12000.1n 0.65875 12020n 0.65875
+ 12020.1n 0.55025 13000n 0.55025 13000.1n 0.64975 13020n 0.64975 13020.1n 0.54725 14000n 0.54725
+ 14000.1n 0.65275 14020n 0.65275 14020.1n 0.56125 15000n 0.56125 15000.1n 0.63875 15020n 0.63875
+ 15020.1n 0.54125 16000n 0.54125 16000.1n 0.65875 16020n 0.65875 16020.1n 0.64975 17000n 0.64975
+ 17000.1n 0.55025 17020n 0.55025 17020.1n 0.65275 18000n 0.65275 18000.1n 0.54725 18020n 0.54725
+ 18020.1n 0.63875 19000n 0.63875 19000.1n 0.56125 19020n 0.56125 19020.1n 0.65875 20000n 0.65875
+ 20000.1n 0.54125 20020n 0.54125 20020.1n 0.64975 21000n 0.64975 21000.1n 0.55025 21020n 0.55025
+ 21020.1n 0.65275 22000n 0.65275 22000.1n 0.54725 22020n 0.54725 22020.1n 0.63875 23000n 0.63875
+ 23000.1n 0.56125 23020n 0.56125 23020.1n 0.65875 24000n 0.65875 24000.1n 0.54125 24020n 0.54125
+ 24020.1n 0.64975 25000n 0.64975 25000.1n 0.55025 25020n 0.55025 25020.1n 0.65275 26000n 0.65275
+ 26000.1n 0.54725 26020n 0.54725 26020.1n 0.63875 27000n 0.63875 27000.1n 0.56125 27020n 0.56125
+ 27020.1n 0.65875 28000n 0.65875 28000.1n 0.54125 28020n 0.54125 28020.1n 0.64975 29000n 0.64975
+ 29000.1n 0.55025 29020n 0.55025 29020.1n 0.65275 30000n 0.65275 30000.1n 0.54725 30020n 0.54725
+ 30020.1n 0.63875 31000n 0.63875 31000.1n 0.56125 31020n 0.56125 31020.1n 0.65875 32000n 0.65875
+ 32000.1n 0.59125 32020n 0.59125 32020.1n 0.4475 33000n 0.4475 33000.1n 0.8525 33020n 0.8525
+ 33020.1n 0.45 34000n 0.45 34000.1n 0.85 34020n 0.85 34020.1n 0.4525 35000n 0.4525
+ 35000.1n 0.8475 35020n 0.8475 35020.1n 0.45 36000n 0.45 36000.1n 0.85 36020n 0.85
+ 36020.1n 0.4475 37000n 0.4475 37000.1n 0.8525 37020n 0.8525 37020.1n 0.45 38000n 0.45
+ 38000.1n 0.85 38020n 0.85 38020.1n 0.4525 39000n 0.4525 39000.1n 0.8475 39020n 0.8475
+ 39020.1n 0.45 40000n 0.45 40000.1n 0.85 40020n 0.85 40020.1n 0.4475 41000n 0.4475
+ 41000.1n 0.8525 41020n 0.8525 41020.1n 0.45 42000n 0.45 42000.1n 0.85 42020n 0.85
+ 42020.1n 0.4525 43000n 0.4525 43000.1n 0.8475 43020n 0.8475 43020.1n 0.45 44000n 0.45
+ 44000.1n 0.85 44020n 0.85 44020.1n 0.4475 45000n 0.4475 45000.1n 0.8525 45020n 0.8525
+ 45020.1n 0.45 46000n 0.45 46000.1n 0.85 46020n 0.85 46020.1n 0.4525 47000n 0.4525
+ 47000.1n 0.8475 47020n 0.8475 47020.1n 0.45 48000n 0.45 48000.1n 0.75 48020n 0.75
+ 48020.1n 0.7525 49000n 0.7525 49000.1n 0.3475 49020n 0.3475 49020.1n 0.75 50000n 0.75
+ 50000.1n 0.35 50020n 0.35 50020.1n 0.7475 51000n 0.7475 51000.1n 0.3525 51020n 0.3525
+ 51020.1n 0.75 52000n 0.75 52000.1n 0.35 52020n 0.35 52020.1n 0.7525 53000n 0.7525
+ 53000.1n 0.3475 53020n 0.3475 53020.1n 0.75 54000n 0.75 54000.1n 0.35 54020n 0.35
+ 54020.1n 0.7475 55000n 0.7475 55000.1n 0.3525 55020n 0.3525 55020.1n 0.75 56000n 0.75
+ 56000.1n 0.35 56020n 0.35 56020.1n 0.7525 57000n 0.7525 57000.1n 0.3475 57020n 0.3475
+ 57020.1n 0.75 58000n 0.75 58000.1n 0.35 58020n 0.35 58020.1n 0.7475 59000n 0.7475
+ 59000.1n 0.3525 59020n 0.3525 59020.1n 0.75 60000n 0.75 60000.1n 0.35 60020n 0.35
+ 60020.1n 0.7525 61000n 0.7525 61000.1n 0.3475 61020n 0.3475 61020.1n 0.75 62000n 0.75
+ 62000.1n 0.35 62020n 0.35 62020.1n 0.7475 63000n 0.7475 63000.1n 0.3525 63020n 0.3525
+ 63020.1n 0.75 64000n 0.75 64000.1n 0.4 64020n 0.4 64020.1n 0.5525 65000n 0.5525
+ 65000.1n 0.6475 65020n 0.6475 65020.1n 0.55 66000n 0.55 66000.1n 0.65 66020n 0.65
+ 66020.1n 0.52875 67000n 0.52875 67000.1n 0.67125 67020n 0.67125 67020.1n 0.56875 68000n 0.56875
+ 68000.1n 0.63125 68020n 0.63125 68020.1n 0.5525 69000n 0.5525 69000.1n 0.6475 69020n 0.6475
+ 69020.1n 0.55 70000n 0.55 70000.1n 0.65 70020n 0.65 70020.1n 0.52875 71000n 0.52875
+ 71000.1n 0.67125 71020n 0.67125 71020.1n 0.56875 72000n 0.56875 72000.1n 0.63125 72020n 0.63125
+ 72020.1n 0.5525 73000n 0.5525 73000.1n 0.6475 73020n 0.6475 73020.1n 0.55 74000n 0.55
+ 74000.1n 0.65 74020n 0.65 74020.1n 0.52875 75000n 0.52875 75000.1n 0.67125 75020n 0.67125
+ 75020.1n 0.56875 76000n 0.56875 76000.1n 0.63125 76020n 0.63125 76020.1n 0.5525 77000n 0.5525
+ 77000.1n 0.6475 77020n 0.6475 77020.1n 0.55 78000n 0.55 78000.1n 0.65 78020n 0.65
+ 78020.1n 0.52875 79000n 0.52875 79000.1n 0.67125 79020n 0.67125 79020.1n 0.56875 80000n 0.56875
+ 80000.1n 0.63125 80020n 0.63125 80020.1n 0.62875 81000n 0.62875 81000.1n 0.57125 81020n 0.57125
+ 81020.1n 0.66875 82000n 0.66875 82000.1n 0.53125 82020n 0.53125 82020.1n 0.6525 83000n 0.6525
+ 83000.1n 0.5475 83020n 0.5475 83020.1n 0.65 84000n 0.65 84000.1n 0.55 84020n 0.55
+ 84020.1n 0.62875 85000n 0.62875 85000.1n 0.57125 85020n 0.57125 85020.1n 0.66875 86000n 0.66875
+ 86000.1n 0.53125 86020n 0.53125 86020.1n 0.6525 87000n 0.6525 87000.1n 0.5475 87020n 0.5475
+ 87020.1n 0.65 88000n 0.65 88000.1n 0.55 88020n 0.55 88020.1n 0.62875 89000n 0.62875
+ 89000.1n 0.57125 89020n 0.57125 89020.1n 0.66875 90000n 0.66875 90000.1n 0.53125 90020n 0.53125
+ 90020.1n 0.6525 91000n 0.6525 91000.1n 0.5475 91020n 0.5475 91020.1n 0.65 92000n 0.65
+ 92000.1n 0.55 92020n 0.55 92020.1n 0.62875 93000n 0.62875 93000.1n 0.57125 93020n 0.57125
+ 93020.1n 0.66875 94000n 0.66875 94000.1n 0.53125 94020n 0.53125 94020.1n 0.6525 95000n 0.6525
+ 95000.1n 0.5475 95020n 0.5475 95020.1n 0.65 96000n 0.65 96000.1n 0.55 96020n 0.55
+ 96020.1n 0.62875 97000n 0.62875)
Rampp srcp ampp {ramp}
Rampn srcn ampn {ramp}
Campp ampp 0 0.3p
Campn ampn 0 0.3p

* controls, 0.1 ns edges, one spinning cycle of 4 us repeated
Vtrack0 track0 0 PULSE(0 {vdd} {(0*16+8)*t} 0.1n 0.1n {7.5*t-0.1n} {64*t})
Vtrack1 track1 0 PULSE(0 {vdd} {(1*16+8)*t} 0.1n 0.1n {7.5*t-0.1n} {64*t})
Vtrack2 track2 0 PULSE(0 {vdd} {(2*16+8)*t} 0.1n 0.1n {7.5*t-0.1n} {64*t})
Vtrack3 track3 0 PULSE(0 {vdd} {(3*16+8)*t} 0.1n 0.1n {7.5*t-0.1n} {64*t})
Votrack otrack 0 PULSE(0 {vdd} {12*t} 0.1n 0.1n {3.5*t-0.1n} {16*t})
Vshare0 share0 0 PULSE(0 {vdd} {34*t} 0.1n 0.1n {2*t-0.1n} {64*t})
Vshare1 share1 0 PULSE(0 {vdd} {2*t} 0.1n 0.1n {2*t-0.1n} {64*t})
Vshare2 share2 0 PULSE(0 {vdd} {5*t} 0.1n 0.1n {2*t-0.1n} {64*t})
* pre in phase 1 clocks 1 and 4 and phase 3 clock 1, latch in phase 1 clocks 3 and 6 and phase 3 clock 3
Vpre pre 0 PWL(0 0 {1*t} 0 {1*t+0.1n} {vdd} {2*t} {vdd} {2*t+0.1n} 0 {4*t} 0 {4*t+0.1n} {vdd} {5*t} {vdd} {5*t+0.1n} 0 {33*t} 0 {33*t+0.1n} {vdd} {34*t} {vdd} {34*t+0.1n} 0 {64*t} 0) r=0
Vlatch latch 0 PWL(0 0 {3*t} 0 {3*t+0.1n} {vdd} {4*t} {vdd} {4*t+0.1n} 0 {6*t} 0 {6*t+0.1n} {vdd} {7*t} {vdd} {7*t+0.1n} 0 {35*t} 0 {35*t+0.1n} {vdd} {36*t} {vdd} {36*t+0.1n} 0 {64*t} 0) r=0

* blocks, output pins loaded by the bench 2 pF
Xdemod vddd 0 ampp ampn outp outn track0 track1 track2 track3 otrack pre share0 share1 share2 cmpp cmpn demod
Xcmp vddc 0 ibcmp cmpp cmpn latch dout comparator
Cloadp outp 0 2p
Cloadn outn 0 2p
Cdout dout 0 20f

.control
set num_threads=1
save v(dout) v(cmpp) v(cmpn) v(outp) v(outn) v(ampp) v(ampn) v(srcp) v(srcn) v(vddc) i(Vddc)
tran 0.5n 97000n

* sampling edges, expected DOUT and latch edges
* Decisions on settling cycles are not counted.
compose tsample values 6.25e-06 8.25e-06 8.4375e-06 1.025e-05 1.225e-05 1.24375e-05 1.425e-05 1.625e-05 1.64375e-05 2.225e-05 2.425e-05 2.44375e-05 2.625e-05 2.825e-05 2.84375e-05 3.025e-05 3.225e-05 3.24375e-05 3.825e-05 4.025e-05 4.04375e-05 4.225e-05 4.425e-05 4.44375e-05 4.625e-05 4.825e-05 4.84375e-05 5.425e-05 5.625e-05 5.64375e-05 5.825e-05 6.025e-05 6.04375e-05 6.225e-05 6.425e-05 6.44375e-05 7.025e-05 7.225e-05 7.24375e-05 7.425e-05 7.625e-05 7.64375e-05 7.825e-05 8.025e-05 8.04375e-05 8.625e-05 8.825e-05 8.84375e-05 9.025e-05 9.225e-05 9.24375e-05 9.425e-05 9.625e-05 9.64375e-05
compose expected values 0 0 1 0 0 1 0 0 1 1 1 0 1 1 0 1 1 0 1 0 1 1 0 1 1 0 1 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 1 0 1 1 0 1 1 0 1
compose tlatch values 6.1875e-06 8.1875e-06 8.375e-06 1.01875e-05 1.21875e-05 1.2375e-05 1.41875e-05 1.61875e-05 1.6375e-05 2.21875e-05 2.41875e-05 2.4375e-05 2.61875e-05 2.81875e-05 2.8375e-05 3.01875e-05 3.21875e-05 3.2375e-05 3.81875e-05 4.01875e-05 4.0375e-05 4.21875e-05 4.41875e-05 4.4375e-05 4.61875e-05 4.81875e-05 4.8375e-05 5.41875e-05 5.61875e-05 5.6375e-05 5.81875e-05 6.01875e-05 6.0375e-05 6.21875e-05 6.41875e-05 6.4375e-05 7.01875e-05 7.21875e-05 7.2375e-05 7.41875e-05 7.61875e-05 7.6375e-05 7.81875e-05 8.01875e-05 8.0375e-05 8.61875e-05 8.81875e-05 8.8375e-05 9.01875e-05 9.21875e-05 9.2375e-05 9.41875e-05 9.61875e-05 9.6375e-05

let dcmp = v(cmpp) - v(cmpn)
let damp = v(ampp) - v(ampn)
let dheld = v(outp) - v(outn)
let dsrc = v(srcp) - v(srcn)

* count decisions
let vsupply = -1
meas tran vsupply find v(vddc) at=1n
let count = 0
let wrong = 0
let failed = 0
if vsupply lt 0
  let failed = 1
end
let smallest = 1
let n = length(tsample)
let i = 0
while i lt n
  let ts = tsample[i] - 1n
  let tl = tlatch[i] - 0.5n
  let dd = -1
  let dp = -1
  meas tran dd find v(dout) at=$&ts
  meas tran dp find dcmp at=$&tl
  if dd lt -0.5 or dp lt -0.5
    let failed = failed + 1
  else
    let count = count + 1
    let got = dd gt vsupply/2
    if got ne expected[i]
      let wrong = wrong + 1
      echo wrong decision at $&ts
    else
      if abs(dp) lt smallest
        let smallest = abs(dp)
      end
    end
  end
  let i = i + 1
end

* held output, per counted phase: step at the hold, droop until the next track, and error
* against the stand-in's open-circuit value
let step = 0
let droop = 0
let error = 0
let k = 4
while k lt 96
  let th = k*16*62.5n + 15.5*62.5n
  let tb = th - 0.5n
  let ta = th + 5n
  let te = th + 12.5*62.5n - 1n
  let vb = -1
  let va = -1
  let ve = -1
  let vs = -1
  meas tran vb find damp at=$&tb
  meas tran va find dheld at=$&ta
  meas tran ve find dheld at=$&te
  meas tran vs find dsrc at=$&tb
  if vb lt -0.9 or va lt -0.9 or ve lt -0.9 or vs lt -0.9
    let failed = failed + 1
  end
  if abs(va - vb) gt step
    let step = abs(va - vb)
  end
  if abs(ve - va) gt droop
    let droop = abs(ve - va)
  end
  if abs(va/vs - 1) gt error
    let error = abs(va/vs - 1)
  end
  let k = k + 1
  if k - 16*floor(k/16) eq 0
    let k = k + 4
  end
end

* comparator supply, its 10 uA bias included
let icmp = 1
meas tran icmp avg i(Vddc)
if icmp gt 0
  let failed = failed + 1
end

* print figures only when every measure ran
if failed eq 0
  echo "decide_wrong = $&wrong"
  echo "decide_count = $&count"
  let smallest_mv = smallest*1000
  echo "decide_min_input_mv = $&smallest_mv"
  let step_mv = step*1000
  let droop_uv = droop*1e6
  let error_pct = error*100
  echo "hold_step_mv = $&step_mv"
  echo "hold_droop_uv = $&droop_uv"
  echo "hold_error_pct = $&error_pct"
  let cmp_ua = -icmp*1e6
  echo "comparator_supply_ua = $&cmp_ua"
else
  echo "decide: $&failed measures failed"
end
.endc

.end
