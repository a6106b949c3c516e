decision offset of demod and comparator, referred to the amplifier input

.include ../ip/demod.spice
.include ../ip/comparator.spice

* Gear integration and a tight reltol, because at this step the trapezoidal rule rings on the
* switch nodes, and with reltol=1e-3 the latch's threshold moved by over 0.5 mV of held difference.
.options method=gear reltol=1e-4 klu

.param ramp=33k
.param t=62.5n
.param cm=0.6

* supplies and bias
Vddd vddd 0 {vdd}
Vddc vddc 0 {vdd}
Ibias vddc ibcmp 10u

* amplifier stand-in
* A Thevenin source of 33 kohm, the amplifier's closed-loop output resistance, and its 0.3 pF
* output node. The control block steps it at clock 1.5 to the value under test.
Vsrcp srcp 0 PWL(0 {cm} 1 {cm})
Vsrcn srcn 0 PWL(0 {cm} 1 {cm})
Rampp srcp ampp {ramp}
Rampn srcn ampn {ramp}
Campp ampp 0 0.3p
Campn ampn 0 0.3p

* controls, 0.1 ns edges
* Every copy and both pins track through the operating point and the first clock, and pre and
* share0 tie the comparator inputs to copies A1 and A2, so no held node starts from a floating
* value. The comparator inputs have no DC path of their own, and at 125 C the operating point
* would leave them near 0.1 V, with the preamp almost off.
* The copies of one phase keep tracking until the hold at clock 9 (the control block chooses
* which), and the pins rejoin at clock 5.5, four clocks after the step, as in the logic.
* The SR latch is set at the operating point, because a half-way start moved thresholds.
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
Vstart start 0 PWL(0 {vdd} {t} {vdd} {t+0.1n} 0)
Vtrack0 track0 start 0
Vtrack1 track1 0 PWL(0 {vdd} {9*t} {vdd} {9*t+0.1n} 0)
Vtrack2 track2 0 PWL(0 {vdd} {t} {vdd} {t+0.1n} 0)
Vtrack3 track3 start 0
Votrack otrack start PWL(0 0 {5.5*t} 0 {5.5*t+0.1n} {vdd} {9*t} {vdd} {9*t+0.1n} 0)
Vpre pre start PWL(0 0 {10.5*t} 0 {10.5*t+0.1n} {vdd} {11.5*t} {vdd} {11.5*t+0.1n} 0)
Vshare0 share0 start PWL(0 0 {11.5*t} 0 {11.5*t+0.1n} {vdd} {13.5*t} {vdd} {13.5*t+0.1n} 0)
Vshare1 share1 0 0
Vshare2 share2 0 0
Vshare3 share3 0 PWL(0 0 1 0)
Vshare4 share4 0 PWL(0 0 1 0)
Vshare5 share5 0 0
Vlatch latch 0 PWL(0 0 {12.5*t} 0 {12.5*t+0.1n} {vdd} {13.5*t} {vdd} {13.5*t+0.1n} 0)
Vswap swap 0 0

* blocks, output pins loaded by the bench 2 pF
Xdemod vddd 0 ampp ampn outp outn track0 track1 track2 track3 otrack pre
+ share0 share1 share2 share3 share4 share5 cmpp cmpn demod
Xcmp vddc 0 ibcmp cmpp cmpn latch swap dout comparator
Cloadp outp 0 2p
Cloadn outn 0 2p
Cdout dout 0 20f

.control
set num_threads=1
save v(dout) v(cmpp) v(cmpn) v(vddc) v(xdemod.hold1ap) v(xdemod.hold1an) v(xdemod.hold2ap)
+ v(xdemod.hold2an) v(xdemod.hold1bp) v(xdemod.hold1bn) v(xdemod.hold2bp) v(xdemod.hold2bn)
+ v(xdemod.hold3bp) v(xdemod.hold3bn) v(xdemod.hold4bp) v(xdemod.hold4bn)
+ v(xcmp.gatep) v(xcmp.gaten) v(xcmp.outp) v(xcmp.outm)

* schedule
let clock = 62.5n
let edge = 0.1n
let supply_level = @vddd[dc]
let cm = 0.6
let t_released = clock + edge
let t_step = 1.5*clock
let t_step1 = t_step + edge
let t_hold = 9*clock
let t_hold1 = t_hold + edge
let t_share = 11.5*clock
let t_share1 = t_share + edge
let t_share2 = t_share + 2*clock
let t_share3 = t_share2 + edge
let t_end = 13.5*clock

* read times of DOUT, of the comparator inputs just before the latch and of the copies just
* before the share
let t_read = t_end - 1n
let t_input = 12.5*clock - 0.5n
let t_copies = t_share - 0.5n

* searches: pair low, pair high, quad low, quad high
* A pair search holds its value on V2 and shares V1 - V2 through share0. A quad search holds it
* on V3 and shares V1 - V4 and V2 - V3 through share3 and share4. Every other copy holds zero,
* and the pins hold zero before the window, so the phase memory is only a gain on the value.
* The spans reach at least 4 mV (pair) and 6 mV (quad) at the preamp gates at every corner.
* Five sigma of the preamp's offset is 2 mV, and one mismatch sample puts 3 mV of the
* comparator's own offset on the gates at the hot corners. Steps of 0.1 and 0.2 mV at the
* amplifier output are 0.5 uV of V_os1 and of V_os3 at its input.
compose swapped values 0 1 0 1
compose quad values 0 0 1 1
compose resolution values 0.1m 0.1m 0.2m 0.2m
compose span values 25.6m 25.6m 51.2m 51.2m
compose halvings values 9 9 9 9
let threshold = vector(4)*0
let half_steps = vector(4)*0
let failed = 0

* sums for straight-line fits of the comparator input against the held difference and
* against the difference at the amplifier output
let n = vector(4)*0
let sx = vector(4)*0
let sy = vector(4)*0
let sxx = vector(4)*0
let sxy = vector(4)*0
let su = vector(4)*0
let suu = vector(4)*0
let suy = vector(4)*0

* and of the preamp's output against its gates, for the preamp's own offset
let pn = 0
let px = 0
let py = 0
let pxx = 0
let pxy = 0

let k = 0
while k lt 4

  * copies and share of this kind of decision
  if quad[k] gt 0.5
    alter vtrack1 pwl = [ 0 $&supply_level $&clock $&supply_level $&t_released 0 ]
    alter vtrack2 pwl = [ 0 $&supply_level $&t_hold $&supply_level $&t_hold1 0 ]
    alter vshare0 pwl = [ 0 0 1 0 ]
    alter vshare3 pwl = [ 0 0 $&t_share 0 $&t_share1 $&supply_level $&t_share2 $&supply_level $&t_share3 0 ]
    alter vshare4 pwl = [ 0 0 $&t_share 0 $&t_share1 $&supply_level $&t_share2 $&supply_level $&t_share3 0 ]
  else
    alter vtrack1 pwl = [ 0 $&supply_level $&t_hold $&supply_level $&t_hold1 0 ]
    alter vtrack2 pwl = [ 0 $&supply_level $&clock $&supply_level $&t_released 0 ]
    alter vshare0 pwl = [ 0 0 $&t_share 0 $&t_share1 $&supply_level $&t_share2 $&supply_level $&t_share3 0 ]
    alter vshare3 pwl = [ 0 0 1 0 ]
    alter vshare4 pwl = [ 0 0 1 0 ]
  end
  let value = swapped[k]*supply_level
  alter vswap dc = $&value

  * The swapped search starts from the mirror of the first one's threshold, within four steps
  * on the same grid, and searches the whole span if its threshold lies outside.
  let seeded = swapped[k]
  let searching = 1
  while searching gt 0.5
    if seeded gt 0.5
      let centre = resolution[k]*(1 - half_steps[k-1])/2
      let low = centre - 4*resolution[k]
      let high = centre + 4*resolution[k]
      let steps = 3
    else
      let low = -span[k]
      let high = span[k]
      let steps = halvings[k]
    end
    let moved_low = 0
    let moved_high = 0
    let s = 0
    while s lt steps
      let trial = (low + high)/2
      let p = cm - trial/2
      let m = cm + trial/2
      alter vsrcp pwl = [ 0 $&cm $&t_step $&cm $&t_step1 $&p ]
      alter vsrcn pwl = [ 0 $&cm $&t_step $&cm $&t_step1 $&m ]
      tran 2n $&t_end 0 10n

      let supply = -1
      meas tran supply find v(vddc) at=1n
      let dcmp = v(cmpp) - v(cmpn)
      if quad[k] gt 0.5
        let held = v(xdemod.hold1bp) - v(xdemod.hold1bn) + v(xdemod.hold2bp) - v(xdemod.hold2bn)
        let held = held - v(xdemod.hold3bp) + v(xdemod.hold3bn) - v(xdemod.hold4bp) + v(xdemod.hold4bn)
      else
        let held = v(xdemod.hold1ap) - v(xdemod.hold1an) - v(xdemod.hold2ap) + v(xdemod.hold2an)
      end
      let gates = v(xcmp.gatep) - v(xcmp.gaten)
      let preamp_out = v(xcmp.outp) - v(xcmp.outm)
      let dd = -1
      let di = -9
      let dh = -9
      let dg = -9
      let dp = -9
      meas tran dd find v(dout) at=$&t_read
      meas tran di find dcmp at=$&t_input
      meas tran dh find held at=$&t_copies
      meas tran dg find gates at=$&t_input
      meas tran dp find preamp_out at=$&t_input
      if supply lt 0 or dd lt -0.5 or di lt -8 or dh lt -8 or dg lt -8 or dp lt -8
        let failed = failed + 1
      else
        if dd gt 0.2*supply and dd lt 0.8*supply
          echo "offset: no clear decision in search $&k at $&trial V"
          let failed = failed + 1
        end

        * the logic undoes the swap
        let above = dd gt supply/2
        if swapped[k] gt 0.5
          let above = 1 - above
        end
        if above gt 0.5
          let high = trial
          let moved_high = 1
        else
          let low = trial
          let moved_low = 1
        end
        let n[k] = n[k] + 1
        let sx[k] = sx[k] + dh
        let sy[k] = sy[k] + di
        let sxx[k] = sxx[k] + dh*dh
        let sxy[k] = sxy[k] + dh*di
        let su[k] = su[k] + trial
        let suu[k] = suu[k] + trial*trial
        let suy[k] = suy[k] + trial*di
        let pn = pn + 1
        let px = px + dg
        let py = py + dp
        let pxx = pxx + dg*dg
        let pxy = pxy + dg*dp
      end
      destroy all
      let s = s + 1
    end

    * A search that never moved one end did not bracket its threshold.
    let searching = 0
    if moved_low lt 0.5 or moved_high lt 0.5
      if seeded gt 0.5
        echo "offset: search $&k missed its first bracket"
        let seeded = 0
        let searching = 1
      else
        echo "offset: search $&k did not bracket its threshold"
        let failed = failed + 1
      end
    end
  end

  * in half steps, so that mirror thresholds sum to exactly zero
  let half_steps[k] = floor((low + high)/resolution[k] + 0.5)
  let threshold[k] = half_steps[k]*resolution[k]/2
  let k = k + 1
end

* Thresholds are the differences at the amplifier output that flip the decision. Their mean
* over both swap states, over the gain of 100 and the factor of V_os, is the decision offset.
* Each one alone is the offset that a single decision carries. At the comparator inputs the
* offset of a swap state is the threshold of its pair search times the search's slope, with the
* sign of an input source, and half the difference of the two is the comparator's own offset.
* The preamp's own offset is where the line of its first stage's output against its gates
* crosses zero. Sharing is given per unit of V_os.
if failed eq 0
  let held_slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
  let output_slope = (n*suy - su*sy)/(n*suu - su*su)
  let offset_pair = abs(threshold[0] + threshold[1])/2/100/2*1e6
  let offset_quad = abs(threshold[2] + threshold[3])/2/100/4*1e6
  let offset_all = offset_pair
  if offset_quad gt offset_pair
    let offset_all = offset_quad
  end
  let state_pair = vecmax(abs(threshold[0, 1]))/100/2*1e6
  let state_quad = vecmax(abs(threshold[2, 3]))/100/4*1e6
  let state_all = state_pair
  if state_quad gt state_pair
    let state_all = state_quad
  end
  let straight = -threshold[0]*output_slope[0]*1000
  let crossed = -threshold[1]*output_slope[1]*1000
  let comparator = abs(threshold[0] - threshold[1])/2*(output_slope[0] + output_slope[1])/2*1000
  let preamp_gain = (pn*pxy - px*py)/(pn*pxx - px*px)
  let preamp = abs((py - preamp_gain*px)/pn/preamp_gain)*1000
  let sharing_pair = (held_slope[0] + held_slope[1])
  let sharing_quad = 2*(held_slope[2] + held_slope[3])
  echo "offset_pair_uv = $&offset_pair"
  echo "offset_quad_uv = $&offset_quad"
  echo "offset_uv = $&offset_all"
  echo "state_offset_uv = $&state_all"
  echo "straight_offset_mv = $&straight"
  echo "crossed_offset_mv = $&crossed"
  echo "comparator_offset_mv = $&comparator"
  echo "preamp_offset_mv = $&preamp"
  echo "preamp_gain = $&preamp_gain"
  echo "sharing_pair = $&sharing_pair"
  echo "sharing_quad = $&sharing_quad"
  let threshold_mv = threshold*1000
  echo "offset: thresholds in mV (pair low, pair high, quad low, quad high) $&threshold_mv"
else
  echo "offset: $&failed measures or searches failed"
end
.endc

.end
