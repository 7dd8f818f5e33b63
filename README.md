# cicada-rx

cicada-rx is a 2.44 GHz low-noise amplifier hard macro on SKY130 for the receiver of a wearable patient-monitor radio. It is an inductively degenerated cascode (nfet_01v8) whose input device is sized for a simultaneous noise and power match, so that the source sees 50 ohm and the noise minimum at the same time. A split cascode gives two gain modes that differ by 12 dB, and an LC tank with a poly Q-spoiler drives the gate of the chip's mixer. The off-chip gate coil, the source coil and the load coil are lumped models with Q of 30, 10 and 8.

## 1. Block diagram

```
                  off-chip                 |              cicada_lna
                                           |
 source ---[ gate coil 9 nH ]---+--- RFIN -|--[ DC block ]--+-- gate of M1
  50 ohm                        |          |                |
                          pad 150 fF       |    IBIAS --[ isolation R ]
                                |          |     (mirror MB)
                               VSS         |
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

In high gain the main quarter and the high half of the cascode carry the signal current to the tank. In low gain the high half is off and the dump half steers three quarters of the current to VDD. The input device always sees the same cascode width, so the input match holds in both modes.

## 2. Results

The table below comes from `signoff run signoff/cicada.toml` on the schematic netlists (the core is not drawn yet), at the corners tt, ss_hot, ss_cold and ff_cold, and over 30 fixed-seed mismatch samples at tt. Each figure is the worst over the runs named.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| Voltage gain at 2.44 GHz, high gain | at least 15 dB | 19.09 dB | ff_cold |
| Noise figure at 2.44 GHz, high gain | at most 4.5 dB | 2.09 dB | ss_hot |
| S11 from 2.40 to 2.48 GHz, high gain | at most -8 dB | -14.75 dB | ss_hot |
| S11 from 2.40 to 2.48 GHz, low gain | at most -8 dB | -14.61 dB | ss_hot |
| Gain step | 10 to 14 dB | 12.07 to 12.15 dB | all corners |
| Stability factor mu, 0.1 to 10 GHz, high gain | above 1 | 1.27 | ss_hot |
| Stability factor mu, 0.1 to 10 GHz, low gain | above 1 | 1.26 | ss_hot |
| Supply power at tt | at most 8 mW | 6.32 mW | tt |
| Transient gain, high gain | at least 15 dB | 19.08 dB | ff_cold |
| Transient gain step after HG toggles | 10 to 14 dB | 12.03 to 12.13 dB | all corners |
| Gain step over mismatch | 10 to 14 dB | 11.95 to 12.23 dB | tt, 30 samples |
| High-gain gain over mismatch | at least 15 dB | 19.19 dB | tt, 30 samples |
| High-gain S11 over mismatch | at most -8 dB | -15.50 dB | tt, 30 samples |
| Noise figure over mismatch | at most 4.5 dB | 1.63 dB | tt, 30 samples |
| Noise figure at tt (stretch) | at most 3.0 dB | 1.60 dB | tt |
| Input P1dB, low gain, from the model | at least -22 dBm | not measured | model not built |
| Model against transistors, gain | within 0.5 dB | not measured | model not built |
| Input IP3, high gain, from the model (stretch) | at least -10 dBm | not measured | model not built |

The noise figure is referred to a 50 ohm source at 290 K. Gate resistance is not simulated by the kit's models and is not yet in these figures. The open items are listed in signoff/pending, which CI prints.

## 3. Pins

The macro's pins are listed below.

| Pin | Kind | Description |
|---|---|---|
| RFIN | RF input | to the pad and the off-chip gate coil, AC coupled inside |
| RFOUT | RF output | tank node into the mixer gate, DC at VDD |
| HG | CMOS input | 1 selects high gain, 0 low gain, 1.8 V levels |
| IBIAS | current input | 100 uA flows into the pin, which sits at 0.79 V at tt and 0.84 V at ss_cold (tran testbench, schematic) |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | down-bonded |

## 4. Use

The main job builds the netlists and runs the sign-off on every configuration:

```
make signoff
```

The tests, which are the whole of CI (netlists, pytest and sign-off), run with:

```
make check
```

`.ci/run` installs what the project needs and runs `make check`.

## 5. Tools

The project needs ngspice, xschem, Magic, netgen, KLayout and `signoff` on PATH, and the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off: it runs the testbenches at every corner and over mismatch and holds each figure to the specification. Its last line decides, and only `SIGNOFF PASS` is signed off. At present the run ends `SIGNOFF OPEN`, because the items in signoff/pending are not done yet. The Python parts use numpy, scipy, scikit-rf, pytest and matplotlib, all installed from PyPI by `.ci/run`.

## 6. Repository

The sources are laid out as below.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (cicada_core, mode_driver), the schematics typed out by draw_leaves.py |
| spice/ | hand-written top level (cicada_lna) and the coil model |
| benches/ | ngspice testbenches, board and mixer fixtures, the NF measure |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest cases, their inputs and the planted faults |
| doc/ | design review and design failures |
