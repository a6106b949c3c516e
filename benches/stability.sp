tarn-spin stability testbench: loop gains of the ccia, differential and common mode, choppers held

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

Vfield field 0 0
Xplate a b c d field 0 hall_plate o1=0 o2=0 o3=0 o4=0

* blocks, as in the held testbench
* The ccia core leaves its OTA outputs (dp, dn) apart from the network that they drive (op, on):
* the feedback capacitors, pseudo-resistors, reset switches, output chopper and the CMFB sense.
* Both loops are broken there on the core's own netlist, extracted once it is drawn.
Xbias vdd 0 iref iplate ib_ota ib_cmp plate_bias
Xmatrix vdd 0 iplate a b c d senp senn top0 top1 top2 top3 bot0 bot1 bot2 bot3
+ sense0 sense1 sense2 sense3 spin_matrix
Xamp vdd 0 ib_ota senp senn vgp vgn ampp ampn chop rst dp dn op on ccia_core
Xdac vdd 0 vgp vgn vdacl vdach sign mag0 mag1 mag2 mag3 mag4 mag5 mag6 dac
Xdemod vdd 0 ampp ampn outp outn track0 track1 track2 track3 otrack pre
+ share0 share1 share2 share3 share4 share5 cmpp cmpn demod
Xcmp vdd 0 ib_cmp cmpp cmpn latch swap dout comparator

* Middlebrook probes: series voltage from the OTA side to the network side, and current into the
* network side; each run drives one of them, in the differential or the common mode
Vprobep op dp dc 0 ac 0
Vproben on dn dc 0 ac 0
Iprobep 0 op dc 0 ac 0
Iproben 0 on dc 0 ac 0

.include benches/phase1_controls.spice

* pin load
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set num_threads=1
save v(dp) v(dn) v(op) v(on) i(vprobep) i(vproben)

* Each mode takes a voltage run (tv = -v(dp)/v(op)) and a current run (ti = current into the
* OTA over current into the network); the loop gain is (tv ti - 1)/(tv + ti + 2).
* Between clock 0 and clock 8 the demodulator is off the outputs, so both loads are run and
* the smaller margin of each mode is printed.
let pm_dm = 1000
let pm_cm = 1000
let fc_dm = 0
let fc_cm = 0
let runs = 0
* light = 1 runs with the demodulator's switches open
foreach light 0 1
  if $light > 0
    alter vtrack0 dc = 0
    alter votrack dc = 0
  end
  foreach sgn -1 1
    if $sgn < 0
      set half_n = -0.5
    else
      set half_n = 0.5
    end
    alter vprobep acmag = 0.5
    alter vproben acmag = $half_n
    alter iprobep acmag = 0
    alter iproben acmag = 0
    ac dec 20 1 1g
    let tv = -(v(dp)+$sgn*v(dn))/(v(op)+$sgn*v(on))
    set vplot = $curplot

    alter vprobep acmag = 0
    alter vproben acmag = 0
    alter iprobep acmag = 0.5
    alter iproben acmag = $half_n
    ac dec 20 1 1g
    let iota = (i(vprobep)+$sgn*i(vproben))/2
    let ti = iota/(0.5-iota)
    let tvc = {$vplot}.tv
    let loop = (tvc*ti - 1)/(tvc + ti + 2)
    let loop_mag = mag(loop)
    let loop_deg = 180/pi*cph(loop)
    let fc = -1
    let phase_c = -1000
    meas ac fc when loop_mag=1 fall=last
    meas ac phase_c find loop_deg at=fc
    if fc > 0 & phase_c > -1000
      let margin = 180 + phase_c
      let runs = runs + 1
      if $sgn < 0
        if margin < pm_dm
          let pm_dm = margin
          let fc_dm = fc
        end
      else
        if margin < pm_cm
          let pm_cm = margin
          let fc_cm = fc
        end
      end
    else
      echo "error: no unity crossing of the loop gain (light $light, sign $sgn)"
    end
  end
end
if runs = 4
  let fc_dm_mhz = fc_dm/1e6
  let fc_cm_mhz = fc_cm/1e6
  echo "fc_dm_mhz = $&fc_dm_mhz"
  echo "pm_dm_deg = $&pm_dm"
  echo "fc_cm_mhz = $&fc_cm_mhz"
  echo "pm_cm_deg = $&pm_cm"
end
.endc

.end
