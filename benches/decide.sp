demod and comparator decisions from held phase values

.include ../ip/demod.spice
.include ../ip/comparator.spice

* Gear integration and a tight reltol, because at this step the trapezoidal rule rings on the
* switch nodes, and with reltol=1e-3 the error on the latch nodes outweighs a small input.
.options method=gear reltol=1e-4 klu

* The amplifier is stood in for by a Thevenin source of 33 kohm and its 0.3 pF output node.
* 33 kohm is its closed-loop output resistance 1/(beta gm), so the copies switched in at clock 8
* and the pins at clock 12 settle with the amplifier's own time constant, about 120 ns.
* Phase values V_k = F + V_os3 + V_os1, F + V_os3 - V_os1, F - V_os3 + V_os2, F - V_os3 - V_os2
* (mV, differential at the amplifier output, 2.5 mV = 1 LSB).
*   case                                           F  V_os1  V_os2  V_os3    CM
*   V_os3 of one LSB against V_os1 = -30 uV       100     -3    -20    2.5  0.60
*   the same, mirrored                           -100      3     20   -2.5  0.60
*   40 mT with one-LSB V_os1, V_os3, common term  400    2.5   -7.5    2.5  0.65
*   the same at -40 mT                           -400   -2.5    7.5   -2.5  0.55
*   small s1 after a large s2                     100   -2.5     40   -2.5  0.60
*   small s2 after a large common term           -100     40   -2.5    2.5  0.60
*   small d after a large common term             100   17.5   22.5    2.5  0.60
*   small common term after a large s3           -100    7.5   -2.5    -40  0.60
* The expected sign of each decision follows from the table: s1 = V1 - V2, s2 = V3 - V4,
* d = s1 - s2, common = s1 + s2 and s3 = (V1 + V2) - (V3 + V4). The terms d and common are one
* LSB when (V_os1 - V_os2)/2 or (V_os1 + V_os2)/2 is 2.5 mV. Each held value keeps about 9% of
* the step from the phase before, which couples V_os2 and V_os3 into s1 and s2 and d into s3,
* so the cases are chosen so that this coupling never turns a sign.
* Each case is a run of its own from an operating point in which every copy and both pins hold
* V1, so no case inherits a field step from the one before and every decision counts. Cycle 0
* tracks phases 2 to 4, and cycles 1 to 3 decide in the plans PAIRS, COMMON and PAIRS (phase 1
* only), or PAIRS, COMMON and DIFFERENCE in the 40 mT case and the small-d case. swap turns over
* after cycle 1 or cycle 2, so every case decides in both swap states.

.param ramp=33k
.param t=62.5n

* supplies and bias
Vddd vddd 0 {vdd}
Vddc vddc 0 {vdd}
Ibias vddc ibcmp 10u

* amplifier stand-in
* Time 0 is clock 14 of phase 1 in cycle 0, and the control block sets the phase values.
* The chopper flip at clock 0 is left out, because nothing samples the amplifier node before
* clock 8 and the open switches couple only its settled value onto the held nodes.
Vcommon common 0 0.6
Vphase1 phase1 0 0
Vphase2 phase2 0 0
Vphase3 phase3 0 0
Vphase4 phase4 0 0
Vin2 in2 0 PULSE(0 1 {2*t} 0.1n 0.1n {16*t-0.1n} {64*t})
Vin3 in3 0 PULSE(0 1 {18*t} 0.1n 0.1n {16*t-0.1n} {64*t})
Vin4 in4 0 PULSE(0 1 {34*t} 0.1n 0.1n {16*t-0.1n} {64*t})
Bsrcp srcp 0 V = v(common) + (v(phase1)*(1 - v(in2) - v(in3) - v(in4)) + v(phase2)*v(in2)
+ + v(phase3)*v(in3) + v(phase4)*v(in4))/2
Bsrcn srcn 0 V = v(common) - (v(phase1)*(1 - v(in2) - v(in3) - v(in4)) + v(phase2)*v(in2)
+ + v(phase3)*v(in3) + v(phase4)*v(in4))/2
Rampp srcp ampp {ramp}
Rampn srcn ampn {ramp}
Campp ampp 0 0.3p
Campn ampn 0 0.3p

* track controls, 0.1 ns edges
* Every copy and both pins track through the operating point until the hold at clock 15.5, so
* no held node starts from a floating value. The comparator inputs have no DC path of their own,
* so the operating point holds them at 0.6 V by .ic. Tying them to copies through a share, as
* the offset testbench does, would short the phase value that the copies track. The SR latch is
* set as well, because half-way it draws about 45 uA until the first decision.
.ic v(cmpp)=0.6 v(cmpn)=0.6 v(xcmp.q)=0 v(xcmp.qb)={vdd}
Vstart start 0 PWL(0 {vdd} {1.5*t} {vdd} {1.5*t+0.1n} 0)
Vtrack0 track0 start PULSE(0 {vdd} {58*t} 0.1n 0.1n {7.5*t-0.1n} {64*t})
Vtrack1 track1 start PULSE(0 {vdd} {10*t} 0.1n 0.1n {7.5*t-0.1n} {64*t})
Vtrack2 track2 start PULSE(0 {vdd} {26*t} 0.1n 0.1n {7.5*t-0.1n} {64*t})
Vtrack3 track3 start PULSE(0 {vdd} {42*t} 0.1n 0.1n {7.5*t-0.1n} {64*t})
Votrack otrack start PULSE(0 {vdd} {14*t} 0.1n 0.1n {3.5*t-0.1n} {16*t})

* decision controls
* cycle 1 PAIRS: s2 at clock 3, s1 at clock 6, s3 at clock 19
* cycle 2 COMMON: common on copies A at clock 3 and on copies B at clock 19
* cycle 3 from the control block: s2 and s1 (PAIRS), or d and s3 (DIFFERENCE)
Vpre pre pre_last PWL(0 0
+ {51*t} 0 {51*t+0.1n} {vdd} {52*t} {vdd} {52*t+0.1n} 0
+ {54*t} 0 {54*t+0.1n} {vdd} {55*t} {vdd} {55*t+0.1n} 0
+ {67*t} 0 {67*t+0.1n} {vdd} {68*t} {vdd} {68*t+0.1n} 0
+ {115*t} 0 {115*t+0.1n} {vdd} {116*t} {vdd} {116*t+0.1n} 0
+ {131*t} 0 {131*t+0.1n} {vdd} {132*t} {vdd} {132*t+0.1n} 0
+ {179*t} 0 {179*t+0.1n} {vdd} {180*t} {vdd} {180*t+0.1n} 0)
Vpre_last pre_last 0 PWL(0 0 1 0)
Vshare0 share0 share0_last PWL(0 0
+ {55*t} 0 {55*t+0.1n} {vdd} {57*t} {vdd} {57*t+0.1n} 0
+ {116*t} 0 {116*t+0.1n} {vdd} {118*t} {vdd} {118*t+0.1n} 0)
Vshare0_last share0_last 0 PWL(0 0 1 0)
Vshare1 share1 share1_last PWL(0 0
+ {52*t} 0 {52*t+0.1n} {vdd} {54*t} {vdd} {54*t+0.1n} 0
+ {116*t} 0 {116*t+0.1n} {vdd} {118*t} {vdd} {118*t+0.1n} 0)
Vshare1_last share1_last 0 PWL(0 0 1 0)
Vshare2 share2 0 PWL(0 0 1 0)
Vshare3 share3 share3_last PWL(0 0
+ {68*t} 0 {68*t+0.1n} {vdd} {70*t} {vdd} {70*t+0.1n} 0
+ {132*t} 0 {132*t+0.1n} {vdd} {134*t} {vdd} {134*t+0.1n} 0)
Vshare3_last share3_last 0 PWL(0 0 1 0)
Vshare4 share4 share4_last PWL(0 0 {68*t} 0 {68*t+0.1n} {vdd} {70*t} {vdd} {70*t+0.1n} 0)
Vshare4_last share4_last 0 PWL(0 0 1 0)
Vshare5 share5 0 PWL(0 0 {132*t} 0 {132*t+0.1n} {vdd} {134*t} {vdd} {134*t+0.1n} 0)
Vlatch latch latch_last PWL(0 0
+ {53*t} 0 {53*t+0.1n} {vdd} {54*t} {vdd} {54*t+0.1n} 0
+ {56*t} 0 {56*t+0.1n} {vdd} {57*t} {vdd} {57*t+0.1n} 0
+ {69*t} 0 {69*t+0.1n} {vdd} {70*t} {vdd} {70*t+0.1n} 0
+ {117*t} 0 {117*t+0.1n} {vdd} {118*t} {vdd} {118*t+0.1n} 0
+ {133*t} 0 {133*t+0.1n} {vdd} {134*t} {vdd} {134*t+0.1n} 0
+ {181*t} 0 {181*t+0.1n} {vdd} {182*t} {vdd} {182*t+0.1n} 0)
Vlatch_last latch_last 0 PWL(0 0 1 0)
Vswap swap 0 PWL(0 0 1 0)

* blocks, output pins loaded by the bench 2 pF
Xdemod vddd 0 ampp ampn outp outn track0 track1 track2 track3 otrack pre
+ share0 share1 share2 share3 share4 share5 cmpp cmpn demod
Xcmp vddc 0 ibcmp cmpp cmpn latch swap dout comparator
Cloadp outp 0 2p
Cloadn outn 0 2p
Cdout dout 0 20f

.control
set num_threads=1
save v(dout) v(cmpp) v(cmpn) v(outp) v(outn) v(ampp) v(ampn) v(srcp) v(srcn) v(vddc) i(Vddc)

* cases, mV at the amplifier output and V
compose field values 100 (-100) 400 (-400) 100 (-100) 100 (-100)
compose os1 values (-3) 3 2.5 (-2.5) (-2.5) 40 17.5 7.5
compose os2 values (-20) 20 (-7.5) 7.5 40 (-2.5) 22.5 (-2.5)
compose os3 values 2.5 (-2.5) 2.5 (-2.5) (-2.5) 2.5 2.5 (-40)
compose common_mode values 0.6 0.6 0.65 0.55 0.6 0.6 0.6 0.6

* plan of cycle 3 (1 for DIFFERENCE), swap in cycle 1, and the cycle after which it turns over
compose difference values 0 0 1 0 0 0 1 0
compose swap_first values 0 1 0 1 0 1 1 0
compose swap_turn values 2 2 1 1 2 1 2 1

* cycle 3 pulses: first clock and length in clocks, for PAIRS and for DIFFERENCE
set last = ( vpre_last vshare0_last vshare1_last vshare2 vshare3_last vshare4_last vlatch_last )
compose pairs_start values 182 183 180 0 0 0 184
compose pairs_length values 1 2 2 0 0 0 1
compose difference_start values 195 180 0 180 196 196 197
compose difference_length values 1 2 0 2 2 2 1

* Decisions in clocks from time 0: DOUT is read 1 ns before the clock edge that samples it and
* the comparator inputs 0.5 ns before the latch edge. Kinds are 1 s1, 2 s2, 3 s3, 4 common, 5 d.
compose read_pairs values 54 57 70 118 134 182 185
compose kind_pairs values 2 1 3 4 4 2 1
compose read_difference values 54 57 70 118 134 182 198
compose kind_difference values 2 1 3 4 4 5 3
compose cycle values 1 1 1 2 2 3 3

* phases whose hold step, droop and error are read: cycles 1 and 2, holds in clocks from time 0
compose holds values 65.5 81.5 97.5 113.5 129.5 145.5 161.5 177.5

let clock = 62.5n
let edge = 0.1n
let supply_level = @vddd[dc]
let count = 0
let wrong = 0
let failed = 0
let smallest = 1
let step = 0
let droop = 0
let error = 0
let charge = 0
let duration = 0

let c = 0
while c lt 8

  * phase values and common mode
  let value = (field[c] + os3[c] + os1[c])/1000
  alter vphase1 dc = $&value
  let value = (field[c] + os3[c] - os1[c])/1000
  alter vphase2 dc = $&value
  let value = (field[c] - os3[c] + os2[c])/1000
  alter vphase3 dc = $&value
  let value = (field[c] - os3[c] - os2[c])/1000
  alter vphase4 dc = $&value
  let value = common_mode[c]
  alter vcommon dc = $&value

  * swap, turned over at clock 0 of phase 3
  let first = swap_first[c]*supply_level
  let second = supply_level - first
  let turn = (swap_turn[c]*64 + 32 - 14)*clock
  let turn1 = turn + edge
  alter vswap pwl = [ 0 $&first $&turn $&first $&turn1 $&second ]

  * cycle 3
  if difference[c] gt 0.5
    let starts = difference_start
    let lengths = difference_length
    let reads = read_difference
    let kinds = kind_difference
  else
    let starts = pairs_start
    let lengths = pairs_length
    let reads = read_pairs
    let kinds = kind_pairs
  end
  let index = 0
  foreach name $last
    if lengths[index] gt 0
      let rise = starts[index]*clock
      let rise1 = rise + edge
      let fall = rise + lengths[index]*clock
      let fall1 = fall + edge
      alter $name pwl = [ 0 0 $&rise 0 $&rise1 $&supply_level $&fall $&supply_level $&fall1 0 ]
    else
      alter $name pwl = [ 0 0 1 0 ]
    end
    let index = index + 1
  end

  let t_end = reads[6]*clock
  tran 2n $&t_end 0 10n

  let dcmp = v(cmpp) - v(cmpn)
  let damp = v(ampp) - v(ampn)
  let dheld = v(outp) - v(outn)
  let dsrc = v(srcp) - v(srcn)
  let vsupply = -1
  meas tran vsupply find v(vddc) at=1n
  if vsupply lt 0
    let failed = failed + 1
  end

  * count decisions
  let i = 0
  while i lt 7
    let ts = reads[i]*clock - 1n
    let tl = (reads[i] - 1)*clock - 0.5n
    let dd = -1
    let dp = -1
    meas tran dd find v(dout) at=$&ts
    meas tran dp find dcmp at=$&tl
    if dd lt -0.5 or dp lt -0.5
      let failed = failed + 1
    else
      let count = count + 1
      let term = os1[c]
      if kinds[i] eq 2
        let term = os2[c]
      end
      if kinds[i] eq 3
        let term = os3[c]
      end
      if kinds[i] eq 4
        let term = os1[c] + os2[c]
      end
      if kinds[i] eq 5
        let term = os1[c] - os2[c]
      end
      let swapped = swap_first[c]
      if cycle[i] gt swap_turn[c]
        let swapped = 1 - swapped
      end
      let expected = (term gt 0) ne (swapped gt 0.5)
      let got = dd gt vsupply/2
      if got ne expected
        let wrong = wrong + 1
        let number = c + 1
        echo "decide: wrong decision in case $&number at $&ts s"
      else
        if abs(dp) lt smallest
          let smallest = abs(dp)
        end
      end
    end
    let i = i + 1
  end

  * held output: step at the hold, droop until the pins rejoin and error against the
  * stand-in's open-circuit value
  let j = 0
  while j lt 8
    let th = holds[j]*clock
    let tb = th - 0.5n
    let ta = th + 5n
    let te = th + 12.5*clock - 1n
    let vb = -1
    let va = -1
    let vs = -1
    meas tran vb find damp at=$&tb
    meas tran va find dheld at=$&ta
    meas tran vs find dsrc at=$&tb
    if vb lt -0.9 or va lt -0.9 or vs lt -0.9
      let failed = failed + 1
    end
    if abs(va - vb) gt step
      let step = abs(va - vb)
    end
    if abs(va/vs - 1) gt error
      let error = abs(va/vs - 1)
    end
    if j lt 7
      let ve = -1
      meas tran ve find dheld at=$&te
      if ve lt -0.9
        let failed = failed + 1
      end
      if abs(ve - va) gt droop
        let droop = abs(ve - va)
      end
    end
    let j = j + 1
  end

  * comparator supply, its 10 uA bias included
  let icmp = 1
  meas tran icmp avg i(Vddc)
  if icmp gt 0
    let failed = failed + 1
  end
  let charge = charge + icmp*t_end
  let duration = duration + t_end

  destroy all
  let c = c + 1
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
  let cmp_ua = -charge/duration*1e6
  echo "comparator_supply_ua = $&cmp_ua"
else
  echo "decide: $&failed measures failed"
end
.endc

.end
