# cicada-rx

cicada-rx is a 2.44 GHz low-noise amplifier hard macro on SKY130 for the receiver of a wearable patient-monitor radio. It is an inductively degenerated cascode (nfet_01v8) whose input device is sized for a simultaneous noise and power match, so that the source sees 50 ohm and the noise minimum at the same time. A split cascode gives two gain modes that differ by 12 dB, and an LC tank with a poly Q-spoiler drives the gate of the chip's mixer. A wake-up mode for the chip's wake-up receiver cuts M1's current to about 0.43 mA and raises the Q-spoiler, while HG still selects the split, so the macro has four states. The off-chip gate coil, the source coil and the load coil are lumped models with Q of 30, 10 and 8. Every on-chip device is drawn in Magic, and every transistor figure below is taken on the whole macro's extracted netlist. doc/datasheet.rst describes every mode, the board match, the layout and the behaviour at the edges.

## 1. Results

The table below comes from the whole `signoff run -j 6 signoff/cicada.toml` at commit 23f0e07, which ends `SIGNOFF PASS` with no error line: every row of the specification and every row of the project's own is met. The whole macro (core, mode driver, load and isolation resistor, seams included) is extracted (capacitance only) from its layout, at the corners tt, ss_hot, ss_cold and ff_cold, and over 30 fixed-seed mismatch samples at tt. The kit's HG and WU buffers of the testbench are extracted from the kit's own layout, so no row is met on a schematic. The only later commit changes the directions of the LEF's pins. Rows marked model come from the model's two benches, which fit their parameters from block runs on the same extracted netlist at each corner: bench model (`python3 -m model.bench linearity`) gives the cubic figures and the gain check, and bench model_noise (`python3 -m model.bench noise`) the noise fit, the receiver NF, the wake-up figures and the Touchstone views. Each figure is the worst over the runs named, and the margin is its distance from the limit.

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| Voltage gain at 2.44 GHz, high gain | at least 15 dB | 18.12 dB | ff_cold | 3.12 dB |
| Noise figure at 2.44 GHz, high gain | at most 4.5 dB | 2.39 dB | ss_hot | 2.11 dB |
| S11 from 2.40 to 2.48 GHz, high gain | at most -8 dB | -15.93 dB | ff_cold | 7.93 dB |
| S11 from 2.40 to 2.48 GHz, low gain | at most -8 dB | -12.13 dB | ff_cold | 4.13 dB |
| Gain step | 10 to 14 dB | 11.59 to 11.80 dB | all corners | 1.59 dB |
| Stability factor mu, 0.1 to 10 GHz, high gain | above 1 | 1.384 | ss_cold | 0.384 |
| Stability factor mu, 0.1 to 10 GHz, low gain | above 1 | 1.399 | ss_cold | 0.399 |
| Input P1dB, low gain (model) | at least -22 dBm | -4.28 dBm | ss_hot | 17.72 dB |
| Supply power at tt | at most 8 mW | 6.18 mW | tt | 1.82 mW |
| Model against transistors, high-gain gain | within 0.5 dB | 0.0000 dB | all corners | 0.50 dB |
| Transient gain, high gain, tt | at least 15 dB | 18.39 dB | tt | 3.39 dB |
| Transient gain, high gain | at least 15 dB | 18.11 dB | ff_cold | 3.11 dB |
| Transient gain step, tt | 10 to 14 dB | 11.59 dB | tt | 1.59 dB |
| Transient gain step, HG toggled high, low and high | 10 to 14 dB | 11.50 to 11.70 dB | all corners | 1.50 dB |
| Gain step over mismatch | 10 to 14 dB | 11.46 to 11.79 dB | tt, 30 samples | 1.46 dB |
| High-gain gain over mismatch | at least 15 dB | 18.15 dB | tt, 30 samples | 3.15 dB |
| High-gain S11 over mismatch | at most -8 dB | -18.37 dB | tt, 30 samples | 10.37 dB |
| Noise figure over mismatch | at most 4.5 dB | 1.92 dB | tt, 30 samples | 2.58 dB |
| Receiver NF with the given mixer (model, own row) | at most 4.5 dB | 3.53 dB | ss_hot | 0.97 dB |
| Touchstone views read back, NF and gain (model, own row) | within 0.01 dB | 0.0000 dB | all corners | 0.01 dB |
| Noise figure at tt (stretch) | at most 3.0 dB | 1.86 dB | tt | 1.14 dB |
| Input IP3, high gain (model, stretch) | at least -10 dBm | 0.23 dBm | ss_cold | 10.23 dB |

The wake-up rows below are the project's own, with WU and HG high unless named, together with the tank and stability margins. They are in the same run.

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| wu_gain, gain at 2.44 GHz | at least 15 dB | 17.50 dB | ss_hot | 2.50 dB |
| wu_nf, noise figure at 2.44 GHz | at most 7.0 dB | 6.36 dB | ss_hot | 0.64 dB |
| wu_nf_typical, noise figure at tt (stretch) | at most 4.5 dB | 4.26 dB | tt | 0.24 dB |
| wu_s11, S11 from 2.40 to 2.48 GHz | at most -8 dB | -11.17 dB | ff_cold | 3.17 dB |
| wu_mu, mu in wake-up and in the states of the mode change | above 1 | 1.133 | ff_cold | 0.133 |
| wu_power, supply power at tt from a transient (M1 at 0.428 mA) | at most 1.0 mW | 0.950 mW | tt | 0.050 mW |
| wu_settle, M1 within 2 % after WU rises and falls | at most 1 us | 210 ns | ss_hot | 790 ns |
| wu_sequence, M1 current at the spoiler edges over its wake-up value | at most 1.10 | 1.0027 | ss_hot | 0.097 |
| wu_gain_mismatch, gain over mismatch | at least 15 dB | 19.48 dB | tt, 30 samples | 4.48 dB |
| tank_centre, peak of the tank impedance, high gain | 2.40 to 2.48 GHz | 2.457 GHz | tt | 0.023 GHz |
| mu_hg_stretch, mu in high gain (stretch) | at least 1.25 | 1.384 | ss_cold | 0.134 |
| mu_lg_stretch, mu in low gain (stretch) | at least 1.25 | 1.399 | ss_cold | 0.149 |

The least mu lies at 10 GHz in every mode. It is given at each corner below, from the same run.

| mu | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| high gain | 1.400 | 1.398 | 1.384 | 1.436 |
| low gain | 1.421 | 1.410 | 1.399 | 1.473 |
| wake-up and the mode change | 1.162 | 1.191 | 1.181 | 1.133 |

Against the run on the core alone (commit 6a25a9f), the extracted macro puts about 26 fF more on RFOUT, so the trim was cut from 11.25 to 10.75 um to keep the tank at 2.457 GHz. The least mu in full bias fell from 1.418 to 1.384, the high-gain gain at ff_cold rose from 17.73 to 18.12 dB, and the wake-up NF at ss_hot stayed at 6.36 dB (6.35 before). doc/design_review.rst section 8 gives the runs that cover the drawn macro.

The other configurations end `SIGNOFF PASS` at the same commit, each run with `-j 1` beside the others:

| Configuration | Checks | Own row, worst | Time |
|---|---|---|---|
| signoff/cicada_macro.toml | DRC, LVS and extraction of the macro, the load and the isolation resistor; lef | high-gain gain of the extracted macro with the rest as fixtures, 18.12 dB at ff_cold (at least 15 dB) | 78 s |
| signoff/mode_driver.toml | DRC, LVS and extraction of the driver | slowest cascode-gate edge into its bypass load at ss_cold, 3.58 ns (at most 4 ns) | 27 s |
| signoff/cicada_core.toml | DRC, LVS and extraction of the core | high-gain gain of the extracted core with the rest as fixtures, 17.72 dB at ff_cold (at least 15 dB) | 64 s |

signoff/cicada.toml itself took 4 min 42 s with `-j 6` (its spec check 186 s and the three faults 95 s, as signoff prints them). The five planted faults are caught: cg_lo_from_hg (the driver's low-gain inverter fed from hg_n, in its schematic and its script together) fails gain_step, source_coil_quality fails the model row rx_nf, driver_outputs_swapped (the driver's wake and spoil outputs swapped where the macro wires them, in its schematic and its script together) fails wu_sequence, cg_hi_strap_on_cg_lo (a strap of the macro's assembly drawn onto the next port) fails lvs of signoff/cicada_macro.toml, and high_unit_gate_on_cg_lo fails lvs of signoff/cicada_core.toml.

The noise figures are referred to a 50 ohm source at 290 K. The transistor rows hold no gate resistance, because the kit's models have rgatemod = 0. The model adds 2.62 ohm from the drawn fingers, each contacted at one end in the stacked row, worth 0.12 to 0.14 dB at 50 ohm, to its own NF figures and to rx_nf. The bank's channel and the damping resistor's contacts are not simulated either, and add 1.3 to 2.0 ohm to the simulated 0.47 ohm of damping (doc/design_review.rst, case b1). signoff/pending holds the open items, which CI prints.

## 2. Pins

The macro's pins are listed below.

| Pin | Kind | Description |
|---|---|---|
| RFIN | RF input | to the pad and the off-chip gate coil, AC coupled inside |
| RFOUT | RF output | tank node into the mixer gate, DC at VDD |
| HG | CMOS input | 1 selects high gain, 0 low gain, 1.8 V levels, at either bias |
| WU | CMOS input | 1 selects the wake-up bias and raises the Q-spoiler, 1.8 V levels |
| IBIAS | current input | 100 uA flows into the pin, which sits at 0.79 V at tt and 0.84 V at ss_cold (tran testbench of the run in section 1, extracted macro) |
| src | RF, to the source coil | source of M1, joined to VSS off chip through the 1.3 nH source coil, carries M1's 3.4 mA |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | down-bonded |

The drawn macro (layout/cicada_macro.tcl) is 285.00 um by 275.00 um, 78,375 um2 as `make layout` prints it and 78,381 um2 by signoff's figure. The core and the load sit on the bottom edge, the mode driver faces the core's left edge from the left edge, and the bias isolation resistor stands between them beside the core's gate and ibias ports. wake and spoil rise between the driver and the core, cross over the core's top and come down on the right, and vdd (metal4) and vss (metal5) share one band over the core's top. The pins are listed below, in macro coordinates from build/layout/cicada_macro.lef, with the lower-left corner at the origin.

| Pin | Layer | Box (um) |
|---|---|---|
| RFIN | metal5 | 59.000, 0.000 to 113.000, 2.000 |
| RFOUT | metal4 | 239.000, 0.000 to 243.000, 2.000 |
| HG | metal2 | 0.000, 48.750 to 1.000, 49.750 |
| WU | metal2 | 0.000, 49.950 to 1.000, 50.950 |
| IBIAS | metal2 | 49.000, 0.000 to 50.000, 2.000 |
| src | metal5 | 173.800, 0.000 to 227.065, 3.000 |
| VDD | metal4 | 20.000, 273.000 to 118.000, 275.000 |
| VSS | metal5 | 138.000, 273.000 to 218.000, 275.000 |


## 3. Use

The main job builds the netlists and the layout and runs the sign-off on every configuration in signoff/:

```
make signoff
```

The tests, which are the whole of CI (netlists, layout, pytest and sign-off), run with:

```
make check
```

`.ci/run` installs what the project needs and runs `make check`, then `make views`, which gathers the macro's LEF, its blackbox (views/cicada_macro.sv) and the twelve Touchstone views that bench model_noise wrote in that sign-off run in build/views (doc/datasheet.rst section 4.9). On a fresh clone of commit dfe50b3 with an empty HOME, `.ci/run` took 5 min 47 s on an 8-core machine whose packages were already installed, and every configuration ended `SIGNOFF PASS`. signoff printed these check times: for signoff/cicada.toml the spec check 133 s and the three faults 88 s, for signoff/cicada_macro.toml DRC 21 s, LVS 9 s, extraction 8 s, the spec check 11 s and its fault 18 s, for signoff/cicada_core.toml DRC 16 s, the spec check 9 s and its fault 19 s, and for signoff/mode_driver.toml the spec check 20 s. The fault source_coil_quality reruns only the short model_noise bench, since the model is split in two. With its low-gain ring, its rings swept from 2.30 to 2.60 GHz and the views, that bench took 41 s at tt and 42 s at ss_hot on one core (`signoff sim ... model_noise --corner C -j 1`, signoff's own steps included), against 33 and 35 s before, in runs made one after the other. The records outside CI are made by the targets below, and their results are committed in doc/.

| Target | What it runs |
|---|---|
| `make linearity` | two-tone IIP3 and compression of the extracted macro at the four corners, in both gain modes and wake-up (doc/linearity.rst), about 18 min on one core |
| `make datasheet` | sweeps and edge runs of the extracted macro, then the plots of doc/datasheet.rst |
| `make crossings` | every testbench on the extracted macro at the crossing corners (doc/crossings.rst) |
| `make binning` | M1 as one device and as its 140 extracted fingers, with and without the finger-width binning that signoff sets |
| `make channel` | the series channel resistance of the MOS decoupling bank at the four corners |
| `make plots` | the layout pictures of the core and the macro, with `$PYTHON_EXE`, whose Python has the klayout module |

## 4. Sign-off

The project needs ngspice, xschem, Magic, netgen, KLayout and `signoff` on PATH, and the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off: it runs the testbenches and the model benches at every corner and over mismatch, checks the DRC, LVS and LEF of the drawn macro, its core and its mode driver, simulates the macro's extracted netlist, applies the planted faults, and holds each figure to the specification. Its last line decides, and only `SIGNOFF PASS` is signed off. The Python parts use numpy, scipy, scikit-rf, pytest and matplotlib, all installed from PyPI by `.ci/run`.

## 5. Repository

The sources are laid out as below.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (cicada_core, mode_driver, cicada_load, bias_iso), edited directly |
| spice/ | hand-written macro level (cicada_macro), top level (cicada_lna) and the coil model |
| layout/ | the Magic script of each drawn leaf and of the macro, and the procs of the core's three blocks |
| benches/ | ngspice testbenches, board and mixer fixtures, the NF measure, the record decks, and the model's block decks (benches/model/) |
| model/ | the Python model and its testbench |
| views/ | the macro's SystemVerilog blackbox and the scripts of `make views` |
| signoff/ | sign-off configurations, locked limits and the pending list |
| crossings/, linearity/, datasheet/ | configurations and decks of the records outside CI |
| tests/ | pytest cases, their inputs and the planted faults |
| doc/ | datasheet, design review, design failures, match, crossings, linearity, the plots and their scripts, and the extracted coupling table (coupling.py) |
