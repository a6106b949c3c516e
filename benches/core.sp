tarn-spin core testbench: closed-loop gain and bandwidth of the ccia core alone, choppers held

.include benches/hall_plate.spice
.include ../ip/plate_bias.spice
.include ../ip/demod.spice

.param vsup={vdd}
Vdd vdd 0 {vsup}
Iref iref 0 10u
Rref iref 0 100meg

* The plate drives the core straight, in the bias direction of phase 1, so the core sees the
* plate's own source impedance. The demodulator, tracking in phase 1, is the real load.
Vfield field 0 0 ac 1
Xplate a b c d field 0 hall_plate o1=0 o2=0 o3=0 o4=0
Xbias vdd 0 iref a ib_ota ib_cmp plate_bias
Vreturn c 0 0
Xamp vdd 0 ib_ota b d vgp vgn ampp ampn chop rst otap otan otap otan ccia_core
Xdemod vdd 0 ampp ampn outp outn track0 track1 track2 track3 otrack pre
+ share0 share1 share2 share3 share4 share5 cmpp cmpn demod
Rcmp ib_cmp 0 10k

.include benches/phase1_controls.spice

* pin load
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set num_threads=1
save v(ampp) v(ampn) i(v.xplate.vca)
op
let iplate = abs(i(v.xplate.vca))
let hall_per_tesla = 100*iplate
set hall_per_tesla = "$&hall_per_tesla"
set plate_a = "$&iplate"

ac dec 20 100 100meg
let gain = mag(v(ampp)-v(ampn))/$hall_per_tesla
let g10k = -1
let fbw = -1
meas ac g10k find gain at=10k
let grel = gain/g10k
meas ac fbw when grel=0.7071 cross=last
if $plate_a > 0.5m & g10k > 50 & fbw > 10k
  let bw_khz = fbw/1000
  echo "gain = $&g10k"
  echo "bw_khz = $&bw_khz"
else
  echo "error: plate $plate_a A, gain $&g10k V/V at 10 kHz, bandwidth $&fbw Hz"
end
.endc
.end
