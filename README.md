# cicada-rx

cicada-rx is a 2.44 GHz low-noise amplifier hard macro on SKY130 for the receiver of a wearable patient-monitor radio. It is an inductively degenerated cascode (nfet_01v8) whose input device is sized for a simultaneous noise and power match, so that the source sees 50 ohm and the noise minimum at the same time. A split cascode gives two gain modes that differ by 12 dB, and an LC tank with a poly Q-spoiler drives the gate of the chip's mixer. The off-chip gate coil, the source coil and the load coil are lumped models with Q of 30, 10 and 8. The core is drawn in Magic, and every transistor figure below is taken on its extracted netlist. doc/datasheet.rst describes both modes, the board match, the layout and the behaviour at the edges.

## 1. Results

The table below comes from the last whole `signoff run signoff/cicada.toml`, which ends `SIGNOFF PASS`. The core is extracted (capacitance only) from its layout and the mode driver is simulated from its schematic, at the corners tt, ss_hot, ss_cold and ff_cold, and over 30 fixed-seed mismatch samples at tt. Rows marked model come from the model bench (`python3 -m model.bench`), which fits its parameters from block runs on the same extracted netlist at each corner. Each figure is the worst over the runs named, and the margin is its distance from the limit. signoff labels the rows "met on the schematic" because the mode driver and the HG buffer are not drawn.

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| Voltage gain at 2.44 GHz, high gain | at least 15 dB | 18.21 dB | ff_cold | 3.21 dB |
| Noise figure at 2.44 GHz, high gain | at most 4.5 dB | 2.72 dB | ss_hot | 1.78 dB |
| S11 from 2.40 to 2.48 GHz, high gain | at most -8 dB | -19.89 dB | ss_hot | 11.89 dB |
| S11 from 2.40 to 2.48 GHz, low gain | at most -8 dB | -15.01 dB | ff_cold | 7.01 dB |
| Gain step | 10 to 14 dB | 11.71 to 11.78 dB | all corners | 1.71 dB |
| Stability factor mu, 0.1 to 10 GHz, high gain | above 1 | 1.143 | ss_hot | 0.143 |
| Stability factor mu, 0.1 to 10 GHz, low gain | above 1 | 1.152 | ss_hot | 0.152 |
| Input P1dB, low gain (model) | at least -22 dBm | -11.80 dBm | ss_cold | 10.20 dB |
| Supply power at tt | at most 8 mW | 6.32 mW | tt | 1.68 mW |
| Model against transistors, high-gain gain | within 0.5 dB | 0.0000 dB | all corners | 0.50 dB |
| Transient gain, high gain, tt | at least 15 dB | 18.46 dB | tt | 3.46 dB |
| Transient gain, high gain | at least 15 dB | 18.20 dB | ff_cold | 3.20 dB |
| Transient gain step, tt | 10 to 14 dB | 11.63 dB | tt | 1.63 dB |
| Transient gain step, HG toggled high, low and high | 10 to 14 dB | 11.62 to 11.68 dB | all corners | 1.62 dB |
| Gain step over mismatch | 10 to 14 dB | 11.44 to 11.97 dB | tt, 30 samples | 1.44 dB |
| High-gain gain over mismatch | at least 15 dB | 17.93 dB | tt, 30 samples | 2.93 dB |
| High-gain S11 over mismatch | at most -8 dB | -20.92 dB | tt, 30 samples | 12.92 dB |
| Noise figure over mismatch | at most 4.5 dB | 2.19 dB | tt, 30 samples | 2.31 dB |
| Receiver NF with the given mixer (model, own row) | at most 4.5 dB | 3.70 dB | ss_hot | 0.80 dB |
| Noise figure at tt (stretch) | at most 3.0 dB | 2.06 dB | tt | 0.94 dB |
| Input IP3, high gain (model, stretch) | at least -10 dBm | -1.24 dBm | ss_cold | 8.76 dB |

`signoff run signoff/cicada_core.toml` ends `SIGNOFF PASS`: the drawn core passes DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction, its high-gain gain with the rest as fixtures is 18.21 dB or more at the four corners (margin 3.21 dB), and its area is 51,426 um2 (172.86 um by 297.50 um). The three planted faults are caught: cg_lo_from_hg fails gain_step, source_coil_quality fails the model row rx_nf, and high_unit_gate_on_cg_lo fails lvs.

The noise figures are referred to a 50 ohm source at 290 K. The transistor rows hold no gate resistance, because the kit's models have rgatemod = 0. The model adds 0.93 ohm from the drawn fingers, worth 0.040 to 0.047 dB at 50 ohm, to its own NF figures and to rx_nf. The model's low-gain P1dB is 9 to 11 dB below the transient compression of `make linearity`, so that row is held on a conservative figure (doc/linearity.rst). The bank's channel and the damping resistor's contacts are not simulated either, and add 1.3 to 2.0 ohm to the simulated 0.47 ohm of damping (doc/design_review.rst, case b1). signoff/pending holds the open items, which CI prints.

## 2. Pins

The macro's pins are listed below.

| Pin | Kind | Description |
|---|---|---|
| RFIN | RF input | to the pad and the off-chip gate coil, AC coupled inside |
| RFOUT | RF output | tank node into the mixer gate, DC at VDD |
| HG | CMOS input | 1 selects high gain, 0 low gain, 1.8 V levels |
| IBIAS | current input | 100 uA flows into the pin, which sits at 0.79 V at tt and 0.84 V at ss_cold (tran testbench, extracted core) |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | down-bonded |

## 3. Use

The main job builds the netlists and the layout and runs the sign-off on every configuration in signoff/:

```
make signoff
```

The tests, which are the whole of CI (netlists, layout, pytest and sign-off), run with:

```
make check
```

`.ci/run` installs what the project needs and runs `make check`. On a fresh clone with an empty HOME it took 2 min 36 s to 2 min 45 s in three runs on an 8-core machine, of which `signoff run` took about 2 min for signoff/cicada.toml (about half of it the model fault rerunning the model bench at the four corners) and 40 s for signoff/cicada_core.toml. The records outside CI are made by the targets below, and their results are committed in doc/.

| Target | What it runs |
|---|---|
| `make linearity` | two-tone IIP3 and compression of the extracted macro at the four corners (doc/linearity.rst) |
| `make datasheet` | sweeps and edge runs of the extracted macro, then the plots of doc/datasheet.rst |
| `make crossings` | every testbench on the extracted core at the crossing corners (doc/crossings.rst) |
| `make binning` | M1 as one device and as its 140 extracted fingers, with and without the finger-width binning that signoff sets |
| `make channel` | the series channel resistance of the MOS decoupling bank at the four corners |
| `make plots` | the layout picture, with `$PYTHON_EXE`, whose Python has the klayout module |

## 4. Sign-off

The project needs ngspice, xschem, Magic, netgen, KLayout and `signoff` on PATH, and the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off: it runs the testbenches and the model bench at every corner and over mismatch, checks the drawn core's DRC and LVS, simulates its extracted netlist, applies the planted faults, and holds each figure to the specification. Its last line decides, and only `SIGNOFF PASS` is signed off. The Python parts use numpy, scipy, scikit-rf, pytest and matplotlib, all installed from PyPI by `.ci/run`.

## 5. Repository

The sources are laid out as below.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (cicada_core, mode_driver), edited directly |
| spice/ | hand-written top level (cicada_lna) and the coil model |
| layout/ | the Magic script of the core and the procs of its three blocks |
| benches/ | ngspice testbenches, board and mixer fixtures, the NF measure, the record decks, and the model's block decks (benches/model/) |
| model/ | the Python model and its testbench |
| signoff/ | sign-off configurations, locked limits and the pending list |
| crossings/, linearity/, datasheet/ | configurations and decks of the records outside CI |
| tests/ | pytest cases, their inputs and the planted faults |
| doc/ | datasheet, design review, design failures, match, crossings, linearity, the plots and their scripts |
