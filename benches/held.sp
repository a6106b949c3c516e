tarn-spin held testbench: choppers and matrix held in phase 1, operating point, .ac and .noise

.include benches/hall_plate.spice

.param vsup={vdd}
Vdd vdd 0 {vsup}

* reference current and DAC levels from the bench
Iref iref 0 10u
Rref iref 0 100meg
Vdacl dacl 0 0.300
Rdacl dacl vdacl 50
Vdach dach 0 0.325
Rdach dach vdach 50

* field in tesla, the .ac and .noise input
Vfield field 0 0 ac 1
Xplate a b c d field 0 hall_plate o1=0 o2=0 o3=0 o4=0

* blocks
Xbias vdd 0 iref iplate ib_ota ib_cmp plate_bias
Xmatrix vdd 0 iplate a b c d senp senn top0 top1 top2 top3 bot0 bot1 bot2 bot3
+ sense0 sense1 sense2 sense3 spin_matrix
Xamp vdd 0 ib_ota senp senn vgp vgn ampp ampn chop rst otap otan otap otan ccia_core
Xdac vdd 0 vgp vgn vdacl vdach sign mag0 mag1 mag2 mag3 mag4 mag5 mag6 dac
Xdemod vdd 0 ampp ampn outp outn track0 track1 track2 track3 otrack pre
+ share0 share1 share2 share3 share4 share5 cmpp cmpn demod
Xcmp vdd 0 ib_cmp cmpp cmpn latch swap dout comparator

.include benches/phase1_controls.spice

* pin load
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set num_threads=1
save v(vdd) v(vgp) v(vgn) v(ampp) v(ampn) v(otap) v(otan) v(xamp.tail)
+ i(v.xplate.vca)
op

* The plate current sets the Hall voltage per tesla (100 V/AT), which refers gain and noise to
* the Hall voltage. tail_margin_mv is the source-drain voltage of the OTA tail in mV; the tail
* stays in saturation above about 150 mV.
let iplate = abs(i(v.xplate.vca))
let hall_per_tesla = 100*iplate
set hall_per_tesla = "$&hall_per_tesla"
let vgp_dc_v = v(vgp)
let vgn_dc_v = v(vgn)
let ota_dc_diff_mv = 1000*abs(v(otap)-v(otan))
let tail_margin_mv = 1000*(v(vdd)-v(xamp.tail))
let lowest = 0.05*v(vdd)
let highest = 0.95*v(vdd)
let ok = 1
if iplate < 0.5m
  let ok = 0
end
if vgp_dc_v < lowest
  let ok = 0
end
if vgp_dc_v > highest
  let ok = 0
end
if vgn_dc_v < lowest
  let ok = 0
end
if vgn_dc_v > highest
  let ok = 0
end
if ok = 1
  echo "vgp_dc_v = $&vgp_dc_v"
  echo "vgn_dc_v = $&vgn_dc_v"
  echo "ota_dc_diff_mv = $&ota_dc_diff_mv"
  echo "tail_margin_mv = $&tail_margin_mv"
else
  echo "error: plate $&iplate A, virtual grounds $&vgp_dc_v V and $&vgn_dc_v V"
end

ac dec 20 100 100meg
let gain = mag(v(ampp)-v(ampn))/$hall_per_tesla
let g10k = -1
let fbw = -1
meas ac g10k find gain at=10k
let grel = gain/g10k
meas ac fbw when grel=0.7071 cross=last
if g10k > 50 & fbw > 10k
  let bw_khz = fbw/1000
  echo "gain_10k = $&g10k"
  echo "bw_khz = $&bw_khz"
else
  echo "error: gain $&g10k V/V at 10 kHz, bandwidth $&fbw Hz"
end

* one point at 10 kHz, default solver (KLU breaks .noise)
save onoise_spectrum inoise_spectrum
noise v(ampp,ampn) Vfield lin 1 10k 10k
setplot noise1
let n10k = -1
if length(frequency) = 1
  if abs(frequency-10k) < 1
    let n10k = inoise_spectrum
  end
end
if n10k > 0
  let noise_nv = n10k*$hall_per_tesla*1e9
  echo "noise_nv = $&noise_nv"
else
  echo "error: input-referred noise at 10 kHz not measured"
end
.endc

.end
