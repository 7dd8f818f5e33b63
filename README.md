# cicada-rx

cicada-rx is a 2.44 GHz low-noise amplifier hard macro on SKY130 for the receiver of a wearable patient-monitor radio. It is an inductively degenerated cascode (nfet_01v8) whose input device is sized for a simultaneous noise and power match, so that the source sees 50 ohm and the noise minimum at the same time. A split cascode gives two gain modes that differ by 12 dB, the MG pin switches one more spoiler bar onto the tank for a mid gain 6 dB below high gain, and an LC tank with a poly Q-spoiler drives the gate of the chip's mixer. A wake-up mode for the chip's wake-up receiver cuts M1's current to about 0.43 mA and raises the Q-spoiler, while HG still selects the split. The EN pin powers the macro down to leakage, with the chip's reference left enabled, and turns it back on within 1 us, so the macro has six states. The off-chip gate coil, the source coil and the load coil are lumped models with Q of 30, 10 and 8. Every on-chip device is drawn in Magic, and every transistor figure below is taken on the whole macro's extracted netlist. doc/datasheet.rst describes every mode, the board match, the layout and the behaviour at the edges.

## 1. Results

The table below comes from the whole `signoff run -j 6 signoff/cicada.toml --out /tmp/full2` at commit b38a90a, which ends `SIGNOFF PASS` with no error line: every row of the specification and every row of the project's own is met. The whole macro (core, mode driver, load and isolation leaf, seams included) is extracted (capacitance only) from its layout, at the corners tt, ss_hot, ss_cold and ff_cold, and over 30 fixed-seed mismatch samples at tt. EN is high and MG low unless a row names power-down or mid gain, and high gain is taken as the worse of MG low and MG high, since HG high selects high gain whatever MG says. The kit's HG, MG, WU and EN buffers of the testbench are extracted from the kit's own layout, so no row is met on a schematic, and IBIAS is driven by a pfet_01v8 mirror leg on VDD that copies an ideal 100 uA, as the chip's reference would. Rows marked model come from the model's two benches, which fit their parameters from block runs on the same extracted netlist at each corner: bench model (`python3 -m model.bench linearity`) gives the cubic figures and the gain check, and bench model_noise (`python3 -m model.bench noise`) the noise fit, the receiver NF, the wake-up figures and the Touchstone views. Each figure is the worst over the runs named, and the margin is its distance from the limit.

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| Voltage gain at 2.44 GHz, high gain | at least 15 dB | 18.14 dB | ff_cold | 3.14 dB |
| Noise figure at 2.44 GHz, high gain | at most 4.5 dB | 2.40 dB | ss_hot | 2.10 dB |
| S11 from 2.40 to 2.48 GHz, high gain | at most -8 dB | -16.63 dB | ff_cold | 8.63 dB |
| S11 from 2.40 to 2.48 GHz, low gain | at most -8 dB | -12.57 dB | ff_cold | 4.57 dB |
| Gain step | 10 to 14 dB | 11.58 to 11.78 dB | all corners | 1.58 dB |
| Stability factor mu, 0.1 to 10 GHz, high gain | above 1 | 1.341 | ss_cold | 0.341 |
| Stability factor mu, 0.1 to 10 GHz, low gain | above 1 | 1.354 | ss_cold | 0.354 |
| Input P1dB, low gain (model) | at least -22 dBm | -4.33 dBm | ss_hot | 17.67 dB |
| Supply power at tt | at most 8 mW | 6.18 mW | tt | 1.82 mW |
| Model against transistors, high-gain gain | within 0.5 dB | 0.0000 dB | all corners | 0.50 dB |
| Transient gain, high gain, tt | at least 15 dB | 18.41 dB | tt | 3.41 dB |
| Transient gain, high gain | at least 15 dB | 18.13 dB | ff_cold | 3.13 dB |
| Transient gain step, tt | 10 to 14 dB | 11.57 dB | tt | 1.57 dB |
| Transient gain step, HG toggled high, low and high | 10 to 14 dB | 11.49 to 11.68 dB | all corners | 1.49 dB |
| Gain step over mismatch | 10 to 14 dB | 11.37 to 11.92 dB | tt, 30 samples | 1.37 dB |
| High-gain gain over mismatch | at least 15 dB | 17.94 dB | tt, 30 samples | 2.94 dB |
| High-gain S11 over mismatch | at most -8 dB | -19.50 dB | tt, 30 samples | 11.50 dB |
| Noise figure over mismatch | at most 4.5 dB | 1.96 dB | tt, 30 samples | 2.54 dB |
| Receiver NF with the given mixer (model, own row) | at most 4.5 dB | 3.53 dB | ss_hot | 0.97 dB |
| Touchstone views read back, NF and gain (model, own row) | within 0.01 dB | 0.0000 dB | all corners | 0.01 dB |
| Noise figure at tt (stretch) | at most 3.0 dB | 1.87 dB | tt | 1.13 dB |
| Input IP3, high gain (model, stretch) | at least -10 dBm | 0.24 dBm | ss_cold | 10.24 dB |

The rows below are the project's own, in the same run: mid gain with HG low and MG high, reverse isolation over every on state, power-down with EN low, wake-up with WU and HG high unless named, and the tank and stability margins.

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| step_mg, high-gain less mid-gain gain at 2.44 GHz | 4.5 to 7.5 dB | 5.62 to 5.94 dB | all corners | 1.12 dB |
| mode_step_mg, transient step between high and mid gain, MG toggled | 4.5 to 7.5 dB | 5.62 to 5.94 dB | all corners | 1.12 dB |
| s11_mg, S11 from 2.40 to 2.48 GHz, mid gain | at most -8 dB | -14.06 dB | ff_cold | 6.06 dB |
| mu_mg, mu from 0.1 to 10 GHz, mid gain | above 1 | 1.573 | ff_cold | 0.573 |
| nf_mg, noise figure at 2.44 GHz, mid gain | at most 4.5 dB | 2.74 dB | ss_hot | 1.76 dB |
| s12, S12 from 2.40 to 2.48 GHz, every on state | at most -30 dB | -34.15 dB | ff_cold | 4.15 dB |
| pd_current, VDD and IBIAS currents added as magnitudes in power-down, from a transient | at most 1 uA | 0.032 uA | ss_hot | 0.968 uA |
| pd_turn_on, M1 within 2 % after EN rises, into high gain and into wake-up | at most 1000 ns | 573 ns | ss_cold | 427 ns |
| pd_turn_off, M1 below 1 % of its on current after EN falls | at most 1000 ns | 16.4 ns | ss_hot | 984 ns |
| ibias_pin, IBIAS pin voltage with EN high | at most 1.0 V | 0.844 V | ss_cold | 0.156 V |
| wu_gain, gain at 2.44 GHz | at least 15 dB | 17.61 dB | ss_hot | 2.61 dB |
| wu_nf, noise figure at 2.44 GHz | at most 7.0 dB | 6.35 dB | ss_hot | 0.65 dB |
| wu_nf_typical, noise figure at tt (stretch) | at most 4.5 dB | 4.26 dB | tt | 0.24 dB |
| wu_s11, S11 from 2.40 to 2.48 GHz | at most -8 dB | -11.12 dB | ff_cold | 3.12 dB |
| wu_mu, mu in every wake-up state and in the states of the mode change | above 1 | 1.123 | ff_cold | 0.123 |
| wu_power, supply power at tt from a transient | at most 1.0 mW | 0.954 mW | tt | 0.046 mW |
| wu_settle, M1 within 2 % after WU rises and falls | at most 1 us | 461 ns | ss_cold | 539 ns |
| wu_sequence, M1 current at the spoiler edges over its wake-up value | at most 1.10 | 1.0063 | ss_hot | 0.094 |
| wu_gain_mismatch, gain over mismatch | at least 15 dB | 19.62 dB | tt, 30 samples | 4.62 dB |
| tank_centre, peak of the tank impedance, high gain | 2.40 to 2.48 GHz | 2.435 GHz | tt | 0.035 GHz |
| mu_hg_stretch, mu in high gain (stretch) | at least 1.25 | 1.341 | ss_cold | 0.091 |
| mu_lg_stretch, mu in low gain (stretch) | at least 1.25 | 1.354 | ss_cold | 0.104 |

The least mu lies at 10 GHz in every mode. It is given at each corner below, from the same run.

| mu | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| high gain | 1.364 | 1.350 | 1.341 | 1.405 |
| mid gain | 1.595 | 1.615 | 1.612 | 1.573 |
| low gain | 1.383 | 1.361 | 1.354 | 1.439 |
| every wake-up state and the mode change | 1.142 | 1.169 | 1.155 | 1.123 |

The mid-gain bar (two res_high_po bars in series with an 80 um pfet, about 110 ohm at tt by an ngspice operating point of the bars and switch alone with the schematic's sizes, run by hand) about halves the tank's resistance, and its switch's drain junctions stay on RFOUT in every state. They pulled the tank down by about 115 MHz, so the trim was cut from 11.05 to 9.4 um: the tank now peaks at 2.435 GHz at tt with Magic's MIM plate overlap counted and at 2.451 GHz with it removed (`signoff sim signoff/cicada.toml ac --corner tt --at mim_overlap=0,1`, doc/tank_overlap.txt). Against the run on the macro with EN (commit 207d7f2), mu fell by 0.03 to 0.06 in high and low gain and by 0.015 to 0.033 in wake-up, where wake-up low gain now counts too, and the gains, noise figures and S11 moved by 0.3 dB or less. doc/design_review.rst section 10 gives the runs that cover the mid-gain plan, and `signoff run -j 2 crossings/cicada_crossings.toml` at the same commit holds nf_mg at 2.89 dB or less at the seven crossing corners (doc/crossings.rst).

The other configurations end `SIGNOFF PASS` at the same commit, each run on its own beside signoff/cicada.toml:

| Configuration | Checks | Own row, worst |
|---|---|---|
| signoff/cicada_macro.toml | DRC, LVS and extraction of the macro, the load and the isolation leaf; lef | high-gain gain of the extracted macro with the rest as fixtures, 18.14 dB at ff_cold (at least 15 dB) |
| signoff/mode_driver.toml | DRC, LVS and extraction of the driver | slowest cascode-gate edge into its bypass load at ss_cold, HG and MG edges, 3.30 ns (at most 4 ns) |
| signoff/cicada_core.toml | DRC, LVS and extraction of the core | high-gain gain of the extracted core with the rest as fixtures, 17.71 dB at ff_cold (at least 15 dB) |

The seven planted faults are caught: cg_lo_from_hg (the driver's low-gain inverter fed from the wrong phase, in its schematic and its script together) fails gain_step, source_coil_quality fails the model row rx_nf, driver_outputs_swapped (the driver's wake and spoil outputs swapped where the macro wires them, in its schematic and its script together) fails wu_sequence, bias_switch_wrong_phase (the driver's enable and disable outputs swapped where the macro wires them, in the same way) fails pd_current, mid_bar_on_in_high_gain (the driver's mid-gain gate blind to HG, in its schematic and its script together) fails gain_hg, cg_hi_strap_on_cg_lo (a strap of the macro's assembly drawn onto the next port) fails lvs of signoff/cicada_macro.toml, and high_unit_gate_on_cg_lo fails lvs of signoff/cicada_core.toml.

The linearity record (`make linearity`, run as `signoff run -j 5 linearity/cicada_linearity.toml` at commit 3eb2c28) gains the mid state, with a transient P1dB of -3.57 dBm or higher and an IIP3 of -1.03 dBm or higher, but it ends SIGNOFF FAIL on one row: the high-gain IM3 slope is 3.71 at ff_cold against 3.5. The mid-gain switch, off in high gain, has its drain junction at zero bias while RFOUT swings, which also lowered the transient high-gain P1dB from -5.04 to -7.43 dBm at tt. The row is in signoff/pending, and doc/failures.rst section 46 gives the runs and the change still to be drawn.

The noise figures are referred to a 50 ohm source at 290 K. The transistor rows hold no gate resistance, because the kit's models have rgatemod = 0. The model adds 2.62 ohm from the drawn fingers, each contacted at one end in the stacked row, worth 0.12 to 0.14 dB at 50 ohm, to its own NF figures and to rx_nf. The bank's channel and the damping resistor's contacts are not simulated either, and add 1.3 to 2.0 ohm to the simulated 0.47 ohm of damping (doc/design_review.rst, case b1). The kit's models have igcmod = 0, so the power-down figures hold no gate tunnelling. signoff/pending holds the open items, which CI prints.

## 2. Pins

The macro's pins are listed below.

| Pin | Kind | Description |
|---|---|---|
| RFIN | RF input | to the pad and the off-chip gate coil, AC coupled inside |
| RFOUT | RF output | tank node into the mixer gate, DC at VDD in every state |
| HG | CMOS input | 1 selects high gain, 0 low or mid gain, 1.8 V levels, at either bias |
| MG | CMOS input | 1 selects mid gain while HG is 0, in full bias only, 1.8 V levels |
| WU | CMOS input | 1 selects the wake-up bias and raises the Q-spoiler, 1.8 V levels |
| EN | CMOS input | 1 turns the macro on, 0 powers it down whatever HG, MG and WU say, 1.8 V levels |
| IBIAS | current input | 100 uA flows into the pin with EN high, at 0.79 V at tt and 0.84 V at ss_cold (pd testbench of the run in section 1, extracted macro); with EN low only leakage flows and the pin rises to the reference's supply |
| src | RF, to the source coil | source of M1, joined to VSS off chip through the 1.3 nH source coil, carries M1's 3.3 mA |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | down-bonded |

The drawn macro (layout/cicada_macro.tcl) is 241.20 um by 264.40 um, 63,778 um2 by signoff's figure, 1.197 times the area of its four leaves (`make views` holds it to 1.2). The core and the load sit on the bottom edge, with the load 1.45 um beside the core's out port, and the mode driver is mirrored and stands on the load, so its inputs face the right edge. The driver's outputs drop in a channel between the core's bank and the driver, cg_hi and cg_lo run onto the core's cascode-gate bypass plates, and enable and disable cross the core under its bypass capacitors to the isolation leaf at the left edge, where IBIAS comes in. spoil and mid_n drop onto the load's top edge, clear of the RF nets. VDD and VSS come down on metal5 from the top edge onto the core's own sheets. The pins are listed below, in macro coordinates from build/layout/cicada_macro.lef, with the lower-left corner at the origin. The blackbox views/cicada_macro.sv and the xschem symbol xschem/cicada_macro.sym carry the same pins.

| Pin | Layer | Box (um) |
|---|---|---|
| RFIN | metal5 | 7.650, 0.000 to 61.650, 2.000 |
| RFOUT | metal4 | 185.250, 0.000 to 189.250, 2.000 |
| HG | metal2 | 240.200, 118.050 to 241.200, 119.050 |
| MG | metal2 | 240.200, 115.650 to 241.200, 116.650 |
| WU | metal2 | 240.200, 119.250 to 241.200, 120.250 |
| EN | metal2 | 240.200, 116.850 to 241.200, 117.850 |
| IBIAS | metal4 | 0.000, 51.550 to 1.000, 53.655 |
| src | metal5 | 122.450, 0.000 to 175.715, 3.000 |
| VDD | metal5 | 124.650, 262.400 to 172.650, 264.400 |
| VSS | metal5 | 30.650, 262.400 to 80.650, 264.400 |


## 3. Use

The main job builds the netlists and the layout and runs the sign-off on every configuration in signoff/:

```
make signoff
```

The tests, which are the whole of CI (netlists, layout, pytest and sign-off), run with:

```
make check
```

`.ci/run` installs what the project needs and runs `make check`, then `make views`, which checks the pins and the area and gathers the macro's LEF, its blackbox (views/cicada_macro.sv), its xschem symbol and the sixteen Touchstone views that bench model_noise wrote in that sign-off run in build/views (doc/datasheet.rst section 4.9). On a fresh clone of commit 5d4a77a with an empty HOME, CI=true and no standard input, `.ci/run` took 14 min 16 s on an 8-core machine whose packages were already installed: pytest passed 241 tests, every configuration ended `SIGNOFF PASS`, no error line was printed, and `make views` found the same ten pins in the LEF, the blackbox and the symbol, the macro at 1.197 times its leaves, and all sixteen Touchstone views with their noise blocks. signoff printed these check times: for signoff/cicada.toml the spec check 311 s and the five faults 341 s, for signoff/cicada_macro.toml DRC 30 s, LVS 13 s, extraction 11 s, the spec check 15 s and its fault 31 s, for signoff/cicada_core.toml DRC 26 s, LVS 12 s, extraction 11 s, the spec check 15 s and its fault 27 s, and for signoff/mode_driver.toml DRC 5 s and the spec check 49 s. The clone had no copy of the locked limits beside it, so the lock check read N/A there, while the runs in the project's own checkout compared the lock and passed it. The power-down bench takes about 17 s a corner, so the fault bias_switch_wrong_phase reruns only it, and the fault source_coil_quality reruns only the short model_noise bench, since the model is split in two. The records outside CI are made by the targets below, and their results are committed in doc/.

| Target | What it runs |
|---|---|
| `make linearity` | two-tone IIP3 and compression of the extracted macro at the four corners, in the three gain modes and wake-up (doc/linearity.rst) |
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
| xschem/ | leaf schematics and symbols (cicada_core, mode_driver, cicada_load, bias_iso), edited directly, and the macro's symbol |
| spice/ | hand-written macro level (cicada_macro), top level (cicada_lna) and the coil model |
| layout/ | the Magic script of each drawn leaf and of the macro, and the procs of the core's three blocks |
| benches/ | ngspice testbenches, board and mixer fixtures, the NF measure, the record decks, and the model's block decks (benches/model/) |
| model/ | the Python model and its testbench |
| views/ | the macro's SystemVerilog blackbox and the scripts of `make views` (pins, area, Touchstone views) |
| signoff/ | sign-off configurations, locked limits and the pending list |
| crossings/, linearity/, datasheet/ | configurations and decks of the records outside CI |
| tests/ | pytest cases, their inputs and the planted faults |
| doc/ | datasheet, design review, design failures, match, crossings, linearity, the plots and their scripts, and the extracted coupling table (coupling.py) |
