# cicada-rx

cicada-rx is a 2.44 GHz low-noise amplifier hard macro on SKY130 for the receiver of a wearable patient-monitor radio. It is an inductively degenerated cascode (nfet_01v8) whose input device is sized for a simultaneous noise and power match, so that the source sees 50 ohm and the noise minimum at the same time. A split cascode gives two gain modes that differ by 12 dB, and an LC tank with a poly Q-spoiler drives the gate of the chip's mixer. The off-chip gate coil, the source coil and the load coil are lumped models with Q of 30, 10 and 8. The core is drawn in Magic and every figure below is taken on its extracted netlist.

## 1. Block diagram

```
                  off-chip                    |              cicada_lna
                                              |
 source ---+---[ gate coil 8.5 nH ]---+- RFIN -|--[ DC block ]--+-- gate of M1
  50 ohm   |                          |       |                |
        1.1 pF                   pad 150 fF   |    IBIAS --[ isolation R ]
           |                          |       |     (mirror MB)
          VSS                        VSS      |
                                              |   M1 drain --> cascode split
                                              |     main 1/4   gate on VDD      --> RFOUT
                                              |     high 3/4   gate cg_hi = HG  --> RFOUT
                                              |     dump 3/4   gate cg_lo = !HG --> VDD
                                              |   M1 source --[ source coil 1.3 nH ]-- VSS
                                              |
                                              |   RFOUT --[ tank 7 nH | trim | Q-spoiler ]-- VDD
                                              |   RFOUT --> mixer gate (next stage)
                                              |   HG --> mode_driver --> cg_hi, cg_lo
```

In high gain the main quarter and the high half of the cascode carry the signal current to the tank. In low gain the high half is off and the dump half steers three quarters of the current to VDD. The input device always sees the same cascode width, so the input match holds in both modes. The board match is a pi section, a 1.1 pF shunt capacitor on the antenna side, the gate coil and the pad, because the extracted input capacitance leaves about 28 ohm at the source through the coil alone (doc/match.rst).

## 2. Results

The table below comes from `signoff run signoff/cicada.toml` with the core extracted (capacitance only) from its layout and the mode driver from its schematic, at the corners tt, ss_hot, ss_cold and ff_cold, and over 30 fixed-seed mismatch samples at tt. Each figure is the worst over the runs named. signoff labels these rows "met on the schematic" because the mode driver and the HG buffer are not drawn.

| Row | Limit | Worst (extracted core) | Where |
|---|---|---|---|
| Voltage gain at 2.44 GHz, high gain | at least 15 dB | 18.21 dB | ff_cold |
| Noise figure at 2.44 GHz, high gain | at most 4.5 dB | 2.72 dB | ss_hot |
| S11 from 2.40 to 2.48 GHz, high gain | at most -8 dB | -19.89 dB | ss_hot |
| S11 from 2.40 to 2.48 GHz, low gain | at most -8 dB | -15.01 dB | ff_cold |
| Gain step | 10 to 14 dB | 11.71 to 11.78 dB | all corners |
| Stability factor mu, 0.1 to 10 GHz, high gain | above 1 | 1.14 | ss_hot |
| Stability factor mu, 0.1 to 10 GHz, low gain | above 1 | 1.15 | ss_hot |
| Supply power at tt | at most 8 mW | 6.32 mW | tt |
| Transient gain, high gain | at least 15 dB | 18.20 dB | ff_cold |
| Transient gain step, HG toggled high, low and high | 10 to 14 dB | 11.62 to 11.68 dB | all corners |
| Gain step over mismatch | 10 to 14 dB | 11.44 to 11.97 dB | tt, 30 samples |
| High-gain gain over mismatch | at least 15 dB | 17.93 dB | tt, 30 samples |
| High-gain S11 over mismatch | at most -8 dB | -20.92 dB | tt, 30 samples |
| Noise figure over mismatch | at most 4.5 dB | 2.19 dB | tt, 30 samples |
| Noise figure at tt (stretch) | at most 3.0 dB | 2.06 dB | tt |
| Input P1dB, low gain, from the model | at least -22 dBm | not measured | model not built |
| Model against transistors, gain | within 0.5 dB | not measured | model not built |
| Input IP3, high gain, from the model (stretch) | at least -10 dBm | not measured | model not built |

The noise figure is referred to a 50 ohm source at 290 K. Gate resistance is not simulated by the kit's models and is not yet in these figures. The bank's channel and the damping resistor's contacts are not simulated either, and add 1.3 to 2.0 ohm to the simulated 0.47 ohm of damping (doc/design_review.rst, case b1). The open items are listed in signoff/pending, which CI prints.

`signoff run signoff/cicada_core.toml` passes DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction on the drawn core, and its extracted high-gain gain is 18.21 dB or more at the four corners. `make crossings` ran the same testbenches at five crossing corners, where every row holds (doc/crossings.rst).

## 3. Layout

The core is drawn by layout/cicada_core.tcl, which places and wires three blocks, each drawn by a proc of its own file with the kit's device generators. It measures 172.86 um by 297.50 um, 51,426 um2 by LVS. From the bottom:

- the input row (layout/input_row.tcl): M1 as 140 fingers of 2 um in one row, contacted at both ends, with MB's 4 fingers in line at its centre between dummies, inside a substrate ring, and the DC block and the mirror bypass beside it,
- the cascode row (layout/cascode_row.tcl): 14 half-units of 18 fingers in the common-centroid order H D H D H D M M D H D H D H, with the cascode-gate bypasses,
- the decoupling bank (layout/bank.tcl): 96 fingers of 25 um at L = 8 um under 16 MIM units, and the six-bar damping resistor.

![Drawn core, from build/layout/cicada_core.gds by make plots](doc/plots/cicada_core.png)

## 4. Pins

The macro's pins are listed below.

| Pin | Kind | Description |
|---|---|---|
| RFIN | RF input | to the pad and the off-chip gate coil, AC coupled inside |
| RFOUT | RF output | tank node into the mixer gate, DC at VDD |
| HG | CMOS input | 1 selects high gain, 0 low gain, 1.8 V levels |
| IBIAS | current input | 100 uA flows into the pin, which sits at 0.79 V at tt and 0.84 V at ss_cold (tran testbench, extracted core) |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | down-bonded |

## 5. Use

The main job builds the netlists and the layout and runs the sign-off on every configuration in signoff/:

```
make signoff
```

The tests, which are the whole of CI (netlists, layout, pytest and sign-off), run with:

```
make check
```

`.ci/run` installs what the project needs and runs `make check`. On a fresh clone with an empty HOME it took 1 min 22 s to 1 min 38 s in three runs on an 8-core machine, of which `signoff run` took about 50 s for signoff/cicada.toml and 30 s for signoff/cicada_core.toml. The records outside CI are made by the targets below, and their results are committed in doc/.

| Target | What it runs |
|---|---|
| `make crossings` | every testbench on the extracted core at the crossing corners (crossings/cicada_crossings.toml) |
| `make binning` | M1 as one device and as its 140 extracted fingers, with and without the finger-width binning that signoff sets |
| `make channel` | the series channel resistance of the MOS decoupling bank at the four corners |
| `make plots` | the layout picture, with `$PYTHON_EXE`, whose Python has the klayout module |

## 6. Tools

The project needs ngspice, xschem, Magic, netgen, KLayout and `signoff` on PATH, and the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off: it runs the testbenches at every corner and over mismatch, checks the drawn core's DRC and LVS, simulates its extracted netlist, and holds each figure to the specification. Its last line decides, and only `SIGNOFF PASS` is signed off. At present signoff/cicada_core.toml ends `SIGNOFF PASS` and signoff/cicada.toml ends `SIGNOFF OPEN`, because the model's items in signoff/pending are not done yet. The Python parts use numpy, scipy, scikit-rf, pytest and matplotlib, all installed from PyPI by `.ci/run`.

## 7. Repository

The sources are laid out as below.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (cicada_core, mode_driver), edited directly |
| spice/ | hand-written top level (cicada_lna) and the coil model |
| layout/ | the Magic script of the core and the procs of its three blocks |
| benches/ | ngspice testbenches, board and mixer fixtures, the NF measure, the record decks |
| signoff/ | sign-off configurations, locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, outside CI |
| tests/ | pytest cases, their inputs and the planted faults |
| doc/ | design review, design failures, match, crossings, the layout picture and its script |
