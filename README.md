# tarn-spin

tarn-spin is a contactless current-sense front end for a power-management chip, built on SKY130 1.8 V
devices for a supply of 1.62 to 1.98 V and -40 to 125 C. It spins a four-contact Hall plate through
four bias directions at 250 kHz, amplifies the plate voltage by 100 in a capacitively-coupled chopper
amplifier, and removes the plate's offset ripple before gain with three ripple reduction loops, so
the output needs no low-pass filter and keeps its bandwidth. The loops sense the per-phase offsets
by sign once per spinning cycle, count up or down, and push charge into the amplifier's virtual
grounds through a capacitor DAC.

```
 testbench: Hall plate model, CLK 16 MHz, RST_N, IREF 10 uA, VDACL/VDACH, 2 pF on each output

 plate_bias --> spin_matrix ==> ccia_core =============> demod (S&H copies, output T/H) ==> OUTP/OUTN
   1 mA          A B C D        CHin  Cin 20p  VG  OTA  CHout            |
                                              ^    Cf 200f                v
                                              |                      comparator
                                             dac <------ logic <---- (preamp, StrongARM)
                                        2 x 127 x 20 fF   sequencer, three counters
```

## Blocks

| Block | File | Content |
|---|---|---|
| plate_bias | ip/plate_bias.spice | 1:100 cascoded PMOS mirror from the 10 uA reference for the plate, bias currents for the OTA and comparator |
| spin_matrix | ip/spin_matrix.spice | transmission-gate bias sources, NMOS sinks and sense switches for the four phases |
| ccia_core | ip/ccia_core.spice, drawn by layout/ccia_core.tcl | input chopper, Cin of 100 units of 200 fF, Cf of one unit, folded-cascode OTA with CMFB, bias-controlled pseudo-resistors, reset switches, output chopper |
| dac | ip/dac.spice | two arrays of 127 units of 20 fF in binary groups, bottom plates switched between VDACL and VDACH |
| demod | ip/demod.spice | two differential S&H copies per phase, six share lines that form each decision's difference, the output track-and-hold |
| comparator | ip/comparator.spice | input polarity swap, two-stage PMOS preamp, StrongARM latch, SR latch |
| logic | rtl/*.sv | sequencer, decision plans, three counters with the gear shift, slope-free settling, lock and two-decision filter, per-phase DAC code, comparator swap |
| top level | ip/tarn_spin.spice | the six blocks and the logic, which runs in Icarus through ngspice's d_cosim |

## Results

The amplifier core (ccia_core) is drawn (`layout/ccia_core.tcl`, 812 x 228 um) and passes DRC in
KLayout and Magic and LVS in `signoff run signoff/ccia.toml`, which gives SIGNOFF PASS. Every
testbench that holds it simulates its extracted netlist (capacitance only, parallel fingers
merged). The other blocks have no layout and are simulated from their SPICE netlists with no wire
loads. The extracted column below comes from `signoff run signoff/tarn_spin.toml`, run on
2026-12-22 on a clone of the design of this commit as the fifth side-by-side pair of
`doc/runs/ci_time.rst`. The schematic column comes from `signoff sim signoff/tarn_spin.toml` with
`--schematic` on the same design and day, for the testbenches that hold the amplifier. The loop,
split, track and moving-field testbenches carry the amplifier's input noise. Rows with mismatch
ran three fixed-seed samples at each corner (tt 1.8 V 27 C, ss 1.62 V -40 C, ss 1.62 V 125 C,
ff 1.98 V 125 C). The worst value over corners and samples is given with where it fell, and "tt"
marks rows that the specification sets at the typical corner.

| Row | Limit | Extracted | Schematic |
|---|---|---|---|
| Ripple at f_spin, input-referred, eight cycles after convergence | at most 100 uV | 30.7 uV (tt, sample 2) | 38.7 uV (ss_cold, sample 1) |
| Ripple at 2 f_spin, input-referred, eight cycles after convergence | at most 100 uV | 19.7 uV (ss_cold, sample 2) | 16.3 uV (tt, sample 3) |
| DC offset, zero field, input-referred | at most 50 uV | 8.13 uV (tt, sample 3) | 6.10 uV (ss_cold, sample 1) |
| Convergence from power-up | at most 40 cycles | 12 cycles (the loop testbench's plate offsets) | 12 cycles |
| Ripple with a 10 mT field, larger line (tt) | at most 100 uV | 28.7 uV | 18.5 uV |
| Ripple with a 10 mT field, larger line | at most 100 uV | 28.7 uV (tt) | 30.9 uV (ff_hot) |
| Gain | 94 to 106 V/V | 98.32 to 99.02 V/V | 99.78 to 100.14 V/V |
| Supply current, plate included (tt) | at most 3.2 mA | 2.29 mA | 2.29 mA |
| Bandwidth, choppers held | at least 40 kHz | 990 kHz (ss_hot) | 1132 kHz (ss_hot) |
| Input-referred noise at 10 kHz, .noise estimate (tt) | at most 30 nV/rtHz | 17.7 nV/rtHz | 17.2 nV/rtHz |
| Phase margin, differential loop | at least 60 deg | 93.2 deg (ff_hot) | 94.3 deg (ff_hot) |
| Phase margin, common-mode loop | at least 45 deg | 56.8 deg (ff_hot) | 62.0 deg (ff_hot) |
| Plate current | 0.95 to 1.05 mA | 0.992 to 1.011 mA | 0.992 to 1.011 mA |
| Start-up settling | at most 20 us | 13.1 us (ss_hot) | 13.1 us (ss_hot) |

The extracted gain is about 1.2 % below the schematic's, because the wiring adds about 4 fF to
each Cf of 200 fF and only 72 fF to each Cin of 20 pF (see "Layout of the amplifier" in
`doc/design.rst`). The stretch rows at the typical corner, on the extracted netlist, gave
30.7 uV at f_spin (missed by 0.7 uV in sample 2; 6.7 and 28.0 uV in the others), 6.4 uV at
2 f_spin (met in all three samples) and 1296 kHz of bandwidth. On the schematic they gave
34.2 uV (missed in two samples), 16.3 uV and 1503 kHz.

Fields up to 40 mT are in range (4 mV of Hall voltage, 0.4 V at the output). With a 40 mT field
moving at 40 kHz from power-up, the cycle-level model's eight-cycle ripple reaches 120.6 uV in
the worst of 200 seeds, and up to 30 kHz it stays under 100 uV (`doc/runs/moving_field.rst`).
The convergence figure is the worst of the loop testbench's runs, with its plate offsets (+1.0,
-0.5, +0.3, -0.8 mV) and three mismatch samples a corner. Other offsets within the
specification's 1 mV can take longer, and the gate-offset testbench's two sets took up to 11
cycles.

The project's own rows, all met:

| Row | Limit | Extracted | Schematic |
|---|---|---|---|
| Comparator decision offset, input-referred, mean of both swap states (a single decision, printed beside it) | at most 10 uV | 0.5 uV (tt, sample 8); a single decision up to 22.3 uV (ff_hot, sample 8); ten samples a corner | same testbench, no amplifier |
| Comparator offset at its inputs in each swap state, mean plus and minus 3 sigma over ten samples | within 2.1 mV | -1.55 to +1.51 mV (ff_hot) | same testbench, no amplifier |
| Wrong decisions from held values against 10 and 40 mT | 0 | 0 of 56 | same testbench, no amplifier |
| Settled OTA output difference, choppers held | at most 2 mV | 0.62 mV (ss_cold, sample 1) | 0.88 mV (tt, sample 1) |
| OTA tail source-drain voltage | at least 150 mV | 225 mV (ss_cold) | 227 mV (ss_cold) |
| Split offsets (+1, -1, 0, 0) mV, ripple at f_spin and 2 f_spin | at most 100 uV | 17.7 and 4.30 uV | 26.7 and 1.27 uV |
| OTA output difference in clocks 0 and 1 of a phase | at most 400 mV | 165 mV (ff_hot) | 147 mV (ss_cold) |
| Virtual-ground difference in clocks 0 and 1 of a phase | at most 30 mV | 3.34 mV (ss_cold) | 2.27 mV (ss_cold) |
| Power-up into a 40 mT sine at 10 kHz, worst eight cycles of the error | at most 100 uV | 22.3 uV (tt) | 30.7 uV (tt) |
| Comparator offset of 2.1 mV each way at a preamp gate (ff_hot, no noise), ripple at f_spin and 2 f_spin | at most 100 uV | 68.8 and 25.1 uV | 48.5 and 4.68 uV |
| Comparator offset of 2.1 mV each way at a preamp gate (ff_hot, no noise), convergence | at most 40 cycles | 10 cycles | 11 cycles |
| Core alone (`signoff/ccia.toml`): gain at 10 kHz, choppers held | 94 to 106 V/V | 98.35 to 98.71 V/V | 99.56 to 99.69 V/V |
| Core alone: bandwidth, choppers held | at least 40 kHz | 1112 kHz (ss_hot) | 1283 kHz (ss_hot) |

The two rows of the core alone come from `signoff run signoff/ccia.toml` (extracted) and
`signoff sim signoff/ccia.toml core --schematic`, run on 2026-12-21 on the same core, which has
not changed since. The loops' ripple figures carry the input noise, so two netlists that differ
slightly give different draws, and the differences between the two columns in those rows are
mostly that. The gate-offset rows carry no noise.
The crossings of the specification's ranges (`doc/runs/crossings.rst`) meet every row as well;
the closest is the common-mode phase margin, 45.7 deg at ss with low passives, 125 C and 1.62 V.
The design review in `doc/design_review.rst` says which finding each row covers. The model, the
logic's own bench and flow, two of the planted faults and the datasheet are not built yet, and
`signoff/pending` lists them with every row that they leave open.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command installed on the machine. It runs the project's testbenches at the
  corners of the specification and holds every figure to its limit. Its last line is the verdict,
  and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
  `signoff/pending`.
- ngspice 45 with the XSPICE code models and Icarus Verilog 13 (`iverilog`, `vvp`, and the
  `ivlng` library that d_cosim loads).
- The SKY130 PDK under `$PDK_ROOT` (sky130A, its `libs.tech/combined` models, Magic set-up and
  device generators, and KLayout layer colours).
- Magic 8.3, which draws the amplifier core (`make layout`); signoff runs KLayout and Netgen on it.
  The layout plot in `doc/` needs the `klayout` Python module (`$PYTHON_EXE`).
- Python 3 with numpy, scipy and pytest, which `make` installs into `build/venv`.

## Use

```
make layout     # draws the amplifier core and makes its extracted netlist
make typical    # builds the logic, runs the whole circuit at the typical corner and prints its figures
make test       # builds everything and runs the tests
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, which is what CI does
(`.ci/run`). The longer cases run through `signoff sim` with the variant testbenches of
`benches/variants/`: `make release-phases`, `make skew`, `make field40` and `make field-after`.
`make field-sweep` runs the cycle-level model of the loops against a moving field, and
`make crossings` runs each block's shortest testbench at the crossings of the specification's
ranges. Their recorded results are in `doc/runs/`. `make doc/layout.png` redraws the layout plot.

## Repository

| Folder | Holds |
|---|---|
| ip/ | one SPICE subcircuit a file, and the top level |
| layout/ | the Magic script that draws the amplifier core, the reduction of its extracted netlist, the layout plot |
| rtl/ | the SystemVerilog logic |
| benches/ | ngspice testbenches, the plate model, the input noise, the variant testbenches, and the script that turns waveforms into figures |
| measure/ | the ripple extractor, the phase-record measurement and the error against a moving field |
| model/ | the cycle-level model of the loops' rules, and its moving-field sweep |
| tests/ | pytest tests, Icarus testbenches (tests/rtl), inputs written here (tests/cases), planted faults (tests/faults) |
| signoff/ | the configurations (the whole circuit, and the drawn core alone), the locked limits and `signoff/pending` |
| doc/ | the design review, notes on design failures, recorded runs |
