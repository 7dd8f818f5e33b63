=====================================
cicada-rx datasheet
=====================================

1. Description
==============

cicada-rx is a 2.44 GHz low-noise amplifier hard macro on SKY130 for the
receiver of a wearable patient-monitor radio. It is an inductively degenerated
cascode of nfet_01v8 devices whose input device is sized for a simultaneous
noise and power match. A split cascode gives a high-gain and a low-gain mode
12 dB apart, selected by the HG pin, and the MG pin switches one more spoiler
bar onto the tank for a mid-gain mode 6 dB below high gain (section 4.11).
The load is an LC tank with a res_high_po Q-spoiler, and it drives the gate
of the chip's mixer directly. The WU pin
selects a wake-up mode, in which M1 runs at about an eighth of its current
and the Q-spoiler is raised, for the chip's duty-cycled wake-up receiver.
With the EN pin low the macro is powered down and draws only leakage from
VDD and IBIAS, while the chip's reference stays enabled (section 4.10).
Every on-chip device is drawn in Magic, in four leaves placed into one macro
(section 6), and the figures of this datasheet are taken on the macro
extracted from that layout unless a figure names another source.

The macro is shown below with its off-chip match.

::

                  off-chip                    |   cicada_lna: cicada_macro and its coils
                                              |
 source ---+---[ gate coil 8.5 nH ]---+- RFIN -|--[ DC block ]--+-- gate of M1
  50 ohm   |                          |       |                |
        1.1 pF                   pad 150 fF   |    IBIAS --[ pass switch ]--[ isolation R ]-- gate, clamp to VSS
           |                          |       |     (mirror MB, and MW through
           |                          |       |      switch MS when wake is high,
           |                          |       |      their sources to VSS through MEN)
          VSS                        VSS      |
                                              |   M1 drain --> cascode split, 140 fingers
                                              |     main 20    gate on VDD      --> RFOUT
                                              |     high 60    gate cg_hi = HG  --> RFOUT
                                              |     dump 60    gate cg_lo = !HG --> VDD
                                              |   M1 source = src --[ source coil 1.3 nH ]-- VSS
                                              |
                                              |   RFOUT --[ tank 7 nH | trim + 20 ohm | fixed spoiler bar ]-- VDD
                                              |   RFOUT --[ two switched spoiler bars ]--[ pfet, gate spoil ]-- VDD
                                              |   RFOUT --[ two mid-gain bars ]--[ pfet, gate mid_n ]-- VDD
                                              |   RFOUT --> mixer gate (next stage)
                                              |   HG, MG --> mode_driver --> cg_hi, cg_lo, mid_n
                                              |   WU --> mode_driver --> wake, spoil
                                              |   EN --> mode_driver --> enable (MEN, pass switch), disable (clamp)

The cascode has as many fingers as M1 (140 of 2 um), split 20:60:60 into
the main, high and dump units. In high gain the main and high units carry
the signal current to the tank. In low gain the high unit is off and the dump
unit steers three quarters of the current to VDD. M1 always sees 80 cascode
fingers, so the input match holds in both modes. A 20 ohm poly resistor in
series with the tank trim damps RFOUT above the band and raises mu at
10 GHz (section 4.1).

EN powers the macro down whatever HG, MG and WU say. With EN low the switch MEN
in the common source of MB and MW opens, so the reference's current stops
where the switch has full gate drive, and the IBIAS pin runs up towards VDD
as the chip's reference leaves its compliance. The pass switch between the
mirror's diode node and the isolation resistor opens with it, and a clamp
holds M1's gate at VSS. RFOUT stays at VDD through the tank coil, and the
spoiler keeps following WU, so the mode that EN turns on into already has its
load. WU selects the bias and the load, and HG keeps selecting the cascode
split, as the table below shows. MG acts in full bias with HG low only: the
driver then holds the split as in high gain and turns on the pfet in series
with the two mid-gain bars, which halves the tank's resistance. In wake-up
the mid-gain bars stay off and HG alone sets the split. With WU high the switch MS puts the wake-up mirror
fingers MW in parallel with MB, so the same 100 uA reference sets a lower M1
current. Once M1 has settled near that current, the pfet in series with the
two switched spoiler bars is turned off, so that only the fixed bar loads the
tank (section 4.8).

.. list-table::
   :header-rows: 1
   :widths: 7 7 7 7 20 27 25

   * - EN
     - WU
     - HG
     - MG
     - Mode
     - Cascode units that conduct
     - Q-spoiler
   * - 0
     - x
     - x
     - x
     - power-down
     - none, M1's gate clamped to VSS
     - follows WU and MG
   * - 1
     - 0
     - 1
     - x
     - high gain
     - main and high, to RFOUT
     - three bars, 150 ohm
   * - 1
     - 0
     - 0
     - 1
     - mid gain
     - main and high, to RFOUT
     - three bars and the mid-gain bars, about 63 ohm
   * - 1
     - 0
     - 0
     - 0
     - low gain
     - main to RFOUT, dump to VDD
     - three bars, 150 ohm
   * - 1
     - 1
     - 1
     - x
     - wake-up
     - main and high, to RFOUT
     - fixed bar only, 4.9 kohm
   * - 1
     - 1
     - 0
     - x
     - wake-up, low gain
     - main to RFOUT, dump to VDD
     - fixed bar only, 4.9 kohm

2. Pins
=======

The pins of the macro are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Pin
     - Kind
     - Description
   * - RFIN
     - RF input
     - To the pad and the off-chip gate coil, AC coupled inside the macro.
   * - RFOUT
     - RF output
     - Tank node, DC at VDD, connected to the mixer gate.
   * - HG
     - CMOS input
     - High selects high gain and low selects low gain or mid gain, at 1.8 V
       CMOS levels.
   * - MG
     - CMOS input
     - High selects mid gain while HG is low, EN high and WU low, at 1.8 V
       CMOS levels (section 4.11). It has no effect in high gain or wake-up.
   * - WU
     - CMOS input
     - High selects the wake-up bias and load, low the full bias, at 1.8 V
       CMOS levels. HG selects the gain in either state.
   * - EN
     - CMOS input
     - High turns the macro on, low powers it down whatever HG, MG and WU
       say, at 1.8 V CMOS levels (section 4.10).
   * - IBIAS
     - Current input
     - 100 uA flows into the pin with EN high. The pin sits at 0.79 V at tt
       and at 0.84 V at ss_cold, so the reference source needs at least
       that much compliance below its own supply. With EN low the macro
       takes only leakage from the pin, and the pin runs up to the
       reference's own supply.
   * - src
     - RF, to the source coil
     - Source of M1, joined to VSS through the 1.3 nH source coil outside
       the macro. It carries M1's current, 3.34 mA at tt in full bias.
   * - VDD
     - Supply
     - 1.62 to 1.98 V.
   * - VSS
     - Ground
     - Down-bonded.

The IBIAS voltages and the src current are the ``ibias_v`` and ``i_m1_ma``
figures of the tran testbench in ``signoff run -j 6 signoff/cicada.toml`` at
commit 207d7f2 on the extracted macro (0.77 V at ff_cold and 0.80 V at
ss_hot), with WU low and IBIAS driven by a pfet mirror leg that copies the
reference's 100 uA (99.4 to 99.9 uA over the corners).

The pins of the abstract are listed below as build/layout/cicada_macro.lef
gives them after ``make layout``, in macro coordinates with the lower-left
corner at the origin. The directions agree with the blackbox
views/cicada_macro.sv and the symbol xschem/cicada_macro.sym, which
``make views`` checks.

.. list-table::
   :header-rows: 1
   :widths: 12 10 36 14 14

   * - Pin
     - Layer
     - Box, um
     - Direction
     - Use
   * - RFIN
     - met5
     - 7.650, 0.000 to 61.650, 2.000
     - input
     - analog
   * - RFOUT
     - met4
     - 185.250, 0.000 to 189.250, 2.000
     - output
     - analog
   * - HG
     - met2
     - 240.200, 118.050 to 241.200, 119.050
     - input
     - signal
   * - MG
     - met2
     - 240.200, 115.650 to 241.200, 116.650
     - input
     - signal
   * - WU
     - met2
     - 240.200, 119.250 to 241.200, 120.250
     - input
     - signal
   * - EN
     - met2
     - 240.200, 116.850 to 241.200, 117.850
     - input
     - signal
   * - IBIAS
     - met4
     - 0.000, 51.550 to 1.000, 53.655
     - input
     - analog
   * - src
     - met5
     - 122.450, 0.000 to 175.715, 3.000
     - inout
     - analog
   * - VDD
     - met5
     - 124.650, 262.400 to 172.650, 264.400
     - inout
     - power
   * - VSS
     - met5
     - 30.650, 262.400 to 80.650, 264.400
     - inout
     - ground

RFIN, RFOUT and src leave the bottom edge, HG, MG, WU and EN the right edge,
IBIAS the left edge, and VDD and VSS the top edge. The xschem symbol
xschem/cicada_macro.sym has the same pins in the same order.

3. Operating conditions
=======================

The macro is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - Supply VDD
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - Reference current into IBIAS
     -
     - 100 uA
     -
   * - Source impedance at the board input
     -
     - 50 ohm
     -

The corners of the specification are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - VDD
     - Temperature
     - R and C
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -20 C
     - low

4. Electrical characteristics
=============================

The figures of this section are taken on the whole macro extracted from its
layout (capacitance only), with the seams between its four leaves: the core,
the mode driver, the load (spoiler bars, their pfet switch, the 10.75 um
trim and its damping resistor) and the isolation resistor. The testbenches
hold the standard-cell buffers that drive HG and WU in the chip. The
sign-off run extracts them from the kit's layout. The datasheet run takes
them from the kit's SPICE netlist, so signoff labels its figures "measured on
the schematic", although the macro is extracted there too. The bench of each
figure is named in its row:

- ac, noise, sparam, tran and settle: the testbenches of ``signoff run -j 6
  signoff/cicada.toml`` at commit 23f0e07
- sweep, noise_sweep and settle at tt: ``signoff run -j 3
  datasheet/cicada_datasheet.toml`` at commit f0b0198, the first step of
  ``make datasheet``
- model and model_noise: the model's linearity and noise benches of
  ``signoff run -j 6 signoff/cicada.toml`` at commit 23f0e07, fitted to the
  extracted macro
- transient and two-tone transient: ``make linearity`` at commit f0b0198 on
  the extracted macro (section 8).

Sections 4.1 to 4.9 and section 7 were run before the EN pin was added, with
an ideal 100 uA reference into IBIAS and the 10.75 um trim, and they have not
been run again since. The whole sign-off run at commit 207d7f2 (EN high, the
pfet reference leg, the 11.05 um trim) gives the worst figure of every row in
the README's section 1. Against the run at 23f0e07 the worst figures of
gain, NF and gain step moved by 0.02 dB or less, S11 by 0.62 dB or less
(better in full bias, 0.14 dB worse in wake-up), mu by 0.005 or less, and the
supply power at tt by 0.005 mW. The wake-up gain at ss_hot fell
from 17.50 to 17.32 dB and the tank peak at tt from 2.457 to 2.430 GHz with
the larger trim. Section 4.10 comes from the run at 207d7f2. The whole
sign-off run at commit b38a90a (the MG pin and its mid-gain bar, the
compacted floorplan, the 9.4 um trim) gives the worst figures now in the
README's section 1, and sections 4.11 and 4.12 come from it and from the
datasheet run at the same commit. Against 207d7f2 the gains, noise figures
and S11 moved by 0.3 dB or less and mu fell by 0.06 or less.

Gain is twice the mixer-gate voltage over the source EMF, through the board
match of section 5. NF is referred to a 50 ohm source at 290 K. S11 is the
worst from 2.40 to 2.48 GHz, and mu the least from 0.1 to 10 GHz.

4.1 High gain
-------------

The table below gives the high-gain figures at 2.44 GHz.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (bench)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Gain, dB (ac)
     - 18.40
     - 18.65
     - 19.06
     - 18.12
     - at least 15
   * - NF, dB (noise)
     - 1.86
     - 2.39
     - 1.67
     - 1.47
     - at most 4.5
   * - S11, dB (ac)
     - -19.38
     - -22.91
     - -21.53
     - -15.93
     - at most -8
   * - mu (sparam)
     - 1.400
     - 1.398
     - 1.384
     - 1.436
     - above 1
   * - Input P1dB, dBm (transient)
     - -5.04
     - -6.41
     - -5.56
     - -4.16
     -
   * - Input IP3, dBm (model)
     - +1.27
     - +0.63
     - +0.23
     - +2.09
     - at least -10 (stretch)
   * - Input IP3, dBm (two-tone transient)
     - +1.06
     - +0.24
     - -0.22
     - +2.09
     -
   * - Supply power, mW (sweep)
     - 6.18
     - 5.05
     - 4.70
     - 7.77
     - at most 8 at tt

The supply power is taken at the operating point and includes the reference
current. The transient testbench (tran) gives the same figures within
0.01 mW, 6.18 mW at tt. The NF at tt meets the stretch limit of 3.0 dB.

mu meets the stretch limit of 1.25 at every corner in both gain modes (rows
mu_hg_stretch and mu_lg_stretch, least 1.384 and 1.399 at ss_cold), and
every minimum of mu in these modes lies at 10 GHz. There the capacitance on
RFOUT pushes the magnitude of S22 towards 1, and the trim is part of it. The
20 ohm in series with the trim (section 5) damps it at 10 GHz, where its
reactance is small. The sweep of trim and damping that set both values is in
doc/design_review.rst section 7, and the part that held mu down before is
traced in doc/failures.rst section 28.

4.2 Low gain
------------

The table below gives the low-gain figures at 2.44 GHz.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (bench)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Gain, dB (ac)
     - 6.72
     - 7.06
     - 7.43
     - 6.33
     -
   * - Gain step, dB (ac)
     - 11.69
     - 11.59
     - 11.63
     - 11.80
     - 10 to 14
   * - NF, dB (noise_sweep)
     - 7.23
     - 8.22
     - 6.73
     - 6.38
     -
   * - S11, dB (ac)
     - -14.63
     - -16.94
     - -16.03
     - -12.13
     - at most -8
   * - mu (sparam)
     - 1.421
     - 1.410
     - 1.399
     - 1.473
     - above 1
   * - Input P1dB, dBm (model)
     - -1.96
     - -4.28
     - -3.39
     - -1.50
     - at least -22
   * - Input P1dB, dBm (transient)
     - -1.59
     - -4.09
     - -3.28
     - -0.74
     -
   * - Input IP3, dBm (model)
     - -0.57
     - -0.79
     - -1.47
     - -0.32
     -
   * - Supply power, mW (sweep)
     - 6.18
     - 5.06
     - 4.71
     - 7.78
     -

The model's low-gain P1dB comes from a cubic fitted through the 1 dB point of
the model bench's one-tone levels (doc/linearity.rst, section 3). In the
linearity record on the extracted macro (``make linearity`` at commit
f0b0198) it lay 0.13 to 0.76 dB below the transient one, within the 1.5 dB
that ``make linearity`` holds it to, and the high-gain IIP3 of the model lay
0.00 to 0.44 dB above the two-tone transient, within 0.5 dB. These
differences were printed by ``python3 -m linearity.record compare`` on the
values of that run, whose model bench gives the same figures as the
sign-off run at commit 23f0e07 within 0.003 dB.

The low-gain NF is that of the macro with the mixer's devices as its load,
taken with the same noiseless source and 4kT0Rs as the high-gain figure. The
mixer's own input noise is not included in either mode.

4.3 Frequency response
----------------------

The gain and S11 were swept from 1.5 to 3.5 GHz in steps of 10 MHz (bench
sweep), and the NF from 2.0 to 2.9 GHz (bench noise_sweep), both from
``signoff run -j 3 datasheet/cicada_datasheet.toml`` at commit f0b0198 on the
extracted macro. The table below gives the band edges at tt.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure at tt
     - High gain
     - Low gain
   * - Gain peak
     - 18.48 dB at 2.36 GHz
     - 6.72 dB at 2.43 GHz
   * - Gain within 3 dB of its peak
     - 1.76 to 2.89 GHz
     - 1.83 to 2.94 GHz
   * - S11 below -10 dB
     - 2.25 to 2.71 GHz
     - 2.30 to 2.75 GHz
   * - Least NF from 2.0 to 2.9 GHz
     - 1.82 dB
     - 7.17 dB

Over the four corners the high-gain gain stays within 3 dB of its peak from
1.80 to 2.84 GHz and S11 stays below -10 dB from 2.28 to 2.68 GHz in high gain
and from 2.35 to 2.71 GHz in low gain. The high-gain gain peaks below the band
at 2.34 to 2.38 GHz because the input network peaks lower than the tank,
whose impedance peaks at 2.424 to 2.457 GHz (tank_peak_ghz of the ac
testbench of ``signoff run -j 6 signoff/cicada.toml`` at commit 23f0e07,
read on a 1 MHz grid). Row tank_centre holds the tt peak, 2.457 GHz, within
2.40 to 2.48 GHz.

.. figure:: plots/datasheet_gain_s11.png

   Gain and S11 against frequency in both gain modes and in wake-up,
   extracted macro, bench sweep of ``signoff run -j 3
   datasheet/cicada_datasheet.toml`` at commit f0b0198. The band from 2.40
   to 2.48 GHz is shaded.

.. figure:: plots/datasheet_nf.png

   NF at 50 ohm against frequency in both gain modes and in wake-up,
   extracted macro, bench noise_sweep of ``signoff run -j 3
   datasheet/cicada_datasheet.toml`` at commit f0b0198.

4.4 Noise parameters
--------------------

The noise parameters below are fitted by the model_noise bench to ``.noise``
runs of the extracted macro at 2.44 GHz, at 13 source impedances (a ring of 12
about the board's image of 50 ohm, and that image). They are referred to the
RFIN pin with the 150 fF pad included, where the board presents its image of
the 50 ohm source, 33.5 + j106.2 ohm (model/board.py, from the parts in
benches/fixtures.spice). Gamma_opt is referred to 50 ohm. Every figure comes
from the model_noise bench of ``signoff run -j 6 signoff/cicada.toml`` at
commit 23f0e07.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Fmin, dB
     - 1.13
     - 1.52
     - 1.01
     - 0.84
   * - Rn, ohm
     - 54.8
     - 82.4
     - 48.7
     - 37.1
   * - Gamma_opt, magnitude
     - 0.844
     - 0.854
     - 0.846
     - 0.830
   * - Gamma_opt, angle
     - 49.1 deg
     - 49.6 deg
     - 49.7 deg
     - 48.4 deg
   * - Residual of the fit, rms
     - 0.0004 dB
     - 0.0006 dB
     - 0.0004 dB
     - 0.0003 dB
   * - NF at 50 ohm, fit carried through the board, dB
     - 1.864
     - 2.393
     - 1.672
     - 1.471
   * - NF at 50 ohm, noise testbench, dB
     - 1.865
     - 2.393
     - 1.672
     - 1.471

The kit's models have rgatemod = 0, so no simulation holds the gate
resistance of M1. The model estimates it from the drawn fingers as 2.62 ohm
at nominal sheet resistance, and adds it as a series noise voltage at the
gate. In the stacked row each of the 140 fingers (2 um by 0.15 um) is
contacted once, at its end on the input gate bar, because the cascode gates
hold the other end. A gate fed from one end counts a third of its poly
resistance (48.2 ohm/sq), in series with one 152 ohm contact, both from the
kit's Magic rules. Only the rows below carry the gate resistance.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (model)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gate-resistance term at 50 ohm, dB
     - 0.134
     - 0.141
     - 0.118
     - 0.124
   * - NF at 50 ohm with the gate resistance, dB
     - 2.00
     - 2.53
     - 1.79
     - 1.59

.. figure:: plots/datasheet_nf_smith.png

   NF contours against source impedance at the RFIN pin, with Gamma_opt, the
   points of the fit and the board image of 50 ohm, from the model fit to the
   extracted macro (model.json of the model_noise bench of ``signoff run -j 6
   signoff/cicada.toml`` at commit 23f0e07, tt).

4.5 Receiver noise
------------------

The mixer that follows is given by its input noise, 2.68 nV/sqrt(Hz) and
1 pA/sqrt(Hz), not correlated (10 dB NF from 50 ohm), with the input
admittance of its gate. Its noise factor is taken at the output impedance of
the LNA and board, and the LNA's gain is the available gain into it. The
figures below come from the model_noise bench of ``signoff run -j 6
signoff/cicada.toml`` at commit 23f0e07 on the extracted macro, high gain.
The direct figure is a
``.noise`` run of the same receiver with the mixer's noise as sources at its
input (benches/model/rx_noise.sp), without the gate resistance.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - LNA available gain, dB
     - 9.12
     - 8.75
     - 9.20
     - 9.52
   * - Receiver NF, Friis, dB
     - 3.060
     - 3.417
     - 2.766
     - 2.828
   * - Receiver NF, direct .noise, dB
     - 3.060
     - 3.417
     - 2.766
     - 2.828
   * - Receiver NF with the gate resistance, dB (row rx_nf, at most 4.5)
     - 3.16
     - 3.53
     - 2.86
     - 2.92

4.6 Compression
---------------

The compression curves below are the single-tone transient runs of ``make
linearity`` at tt, on the extracted macro at commit f0b0198 (section 8). The P1dB and IIP3 figures at every
corner are in sections 4.1, 4.2 and 4.7 and in doc/linearity.rst.

.. figure:: plots/datasheet_compression.png

   Gain against available input power in both gain modes and in wake-up,
   extracted macro, transient runs of ``make linearity`` at tt.

4.7 Wake-up
-----------

With WU and HG high, M1 runs from the wake-up mirror and the tank is loaded
by the fixed spoiler bar alone. The figures of this section are taken at
2.44 GHz on the extracted macro, whose core holds the wake-up mirror and its
switch and whose load holds the spoiler bars and their pfet switch. The board
match is the one set for full bias.

The table below takes the gain, NF, S11 and mu from the rows wu_gain, wu_nf,
wu_s11 and wu_mu of ``signoff run -j 6 signoff/cicada.toml`` at commit
23f0e07 (benches ac, noise and sparam), and the supply power and M1 current
from the rows wake_power and wake_m1 of ``signoff run -j 3
datasheet/cicada_datasheet.toml`` at commit f0b0198 (bench sweep with
``wu_level = 1``). It is written by ``python3
doc/plot_datasheet.py wake_table`` from the values.csv of the two runs.

.. wake-up table, written by plot_datasheet.py wake_table

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (extracted macro)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain, dB
     - 19.87
     - 17.50
     - 19.00
     - 21.49
   * - NF, dB
     - 4.26
     - 6.36
     - 4.30
     - 2.78
   * - S11, dB
     - -12.61
     - -12.26
     - -13.26
     - -11.17
   * - mu
     - 1.162
     - 1.191
     - 1.181
     - 1.133
   * - Supply power, mW
     - 0.95
     - 0.76
     - 0.72
     - 1.21
   * - M1 current, mA
     - 0.428
     - 0.371
     - 0.347
     - 0.509

.. end of the wake-up table

The power and the M1 current are taken at the operating point, with the
reference current included in the power. With 40 MW fingers in the wake-up
mirror, M1 carries 0.35 to 0.51 mA, and the power at tt is 0.950 mW against
the 1.0 mW of row wu_power, which the settle testbench gives to within
0.001 mW. The gain meets the 15 dB of row wu_gain by 2.50 dB at ss_hot, and
S11 stays at -11.17 dB or below (ff_cold).

The NF meets the 7.0 dB of row wu_nf by 0.64 dB at ss_hot, and the 4.5 dB of
the stretch row wu_nf_typical at tt (4.26 dB). At this current the cascode
runs in weak inversion, and much of its own noise current reaches RFOUT
through the capacitance on the cascode node (casc). The stacked row of
section 6 cut the wiring on casc from 236.2 to 48.0 fF. That took the NF at
ss_hot from 8.47 to 6.19 dB, and the damped trim of section 5 then added
0.16 dB, while the wake-up power at tt went from 0.965 to 0.950 mW
(doc/design_review.rst sections 5 and 7, on the extracted core). The drawn
macro with the 10.75 um trim gives 6.36 dB. The attempts that came before it
are recorded in doc/failures.rst section 24.

mu in wake-up and in the states that the mode change passes through is 1.133
or more (row wu_mu, least at ff_cold), with its minima at 3.8 to 7.3 GHz.

With HG low in wake-up the ac testbench of the same run gives 6.59 to
9.91 dB of gain, a gain step of 10.91 to 11.59 dB and S11 of -10.57 dB or
below (ss_hot).

The noise parameters below are fitted by the model_noise bench in wake-up,
from a ring of 12 source impedances about the board's image of 50 ohm at a
reflection radius of 0.8, wider than the 0.6 of the full-bias fit because
Gamma_opt lies further out. Reach is the distance of Gamma_opt from the ring's
centre as a share of that radius. Every figure comes from the model_noise
bench of ``signoff run -j 6 signoff/cicada.toml`` at commit 23f0e07 (model of
the extracted macro).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (model)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Fmin, dB
     - 3.13
     - 4.89
     - 3.15
     - 1.91
   * - Rn, ohm
     - 266
     - 566
     - 272
     - 132
   * - Gamma_opt
     - 0.901 at 48.5 deg
     - 0.914 at 48.5 deg
     - 0.906 at 48.9 deg
     - 0.887 at 48.5 deg
   * - Reach of Gamma_opt in the ring
     - 0.47
     - 0.55
     - 0.51
     - 0.40
   * - NF at 50 ohm, fit carried through the board, dB
     - 4.26
     - 6.36
     - 4.30
     - 2.78
   * - NF at 50 ohm, noise testbench, dB
     - 4.26
     - 6.36
     - 4.30
     - 2.78
   * - Gain, model chain against the ac testbench, dB
     - 19.87, 0.00
     - 17.50, 0.00
     - 19.00, 0.00
     - 21.49, 0.00
   * - LNA available gain into the mixer, dB
     - 4.81
     - 2.08
     - 3.54
     - 7.33
   * - Gate-resistance term at 50 ohm, dB
     - 0.077
     - 0.057
     - 0.065
     - 0.092
   * - Receiver NF with the mixer and the gate resistance, dB
     - 4.96
     - 7.02
     - 5.04
     - 3.48

Rn is 3.6 to 6.9 times its full-bias value, so the NF grows fast with any
distance of the source from Gamma_opt. At ss_hot the board's image of 50 ohm
gives 1.47 dB above Fmin. The available gain into the mixer falls to 2.1 to
7.3 dB, and the mixer then adds 0.60 to 0.68 dB to the receiver NF.

.. figure:: plots/datasheet_nf_smith_wake.png

   NF contours against source impedance at the RFIN pin in wake-up, from the
   model fit of the extracted macro (model.json of the model_noise bench of
   ``signoff run -j 6 signoff/cicada.toml`` at commit 23f0e07, tt).

The gain expands before it compresses in wake-up, because the tone raises
M1's mean current at this bias. The single-tone and two-tone runs below are
the linearity benches compression_wu and iip3_wu of ``make linearity``
(transient, extracted macro, commit f0b0198). P1dB is
read where the gain falls 1 dB below
that of the lowest level, after the expansion.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (transient)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Greatest gain expansion, dB
     - 2.08
     - 3.17
     - 3.22
     - 1.29
   * - Level of the greatest expansion, dBm
     - -14
     - -12
     - -14
     - -16
   * - Input P1dB, dBm
     - -3.95
     - -1.34
     - -2.77
     - -6.95
   * - Input IP3, dBm (-45 to -35 dBm a tone)
     - -13.77
     - -16.31
     - -14.85
     - -11.17

The IM3 slope between the two-tone levels is 1.56 to 2.94, below 3 at every
corner, so the wake-up IIP3 is a figure at these levels rather than a
third-order intercept (doc/linearity.rst).

4.8 Mode change
---------------

WU passes through a standard-cell buffer in the chip and drives the mirror
switch (wake) and the spoiler switch (spoil) through the mode driver. wake
follows WU at once. spoil is raised through an RC of res_high_po and
cap_mim_m3_1 (about 117 kohm and 2.6 pF) and restored at once through a NAND
with WU. The spoiler is therefore raised only after M1 has settled near its
wake-up current, and it is restored as soon as WU falls.

The change was simulated with HG high and no tone by the settle testbench
(benches/settle.sp), which holds each state for 1 us. A state has settled
once M1's current stays within 2 % of its mean over the last 0.1 us of the
state. Times run from the WU edge at the buffer's input. The table below
comes from the settle bench of ``signoff run -j 3
datasheet/cicada_datasheet.toml`` at commit f0b0198 at tt (rows wake_entry,
wake_exit and wake_spoil_current, transient, extracted macro).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure at tt
     - WU rises
     - WU falls
   * - M1 current before and after
     - 3.33 to 0.428 mA
     - 0.428 to 3.33 mA
   * - M1 current settled within 2 %
     - 166 ns
     - 156 ns
   * - M1 current crosses 1.1 times its wake-up value
     - 112 ns
     - 4.4 ns
   * - Spoiler switch crosses half the supply
     - 244 ns
     - 0.54 ns
   * - M1 current when the spoiler switch changes
     - 0.429 mA
     - 0.426 mA

On entry the spoiler is raised 132 ns after M1 has come within 10 % of its
wake-up current, and M1 then carries 1.002 times that current. On exit the
spoiler is back in before M1 has risen by 10 %. The table below gives the
same figures at every corner from the settle bench of ``signoff run -j 6
signoff/cicada.toml`` at commit 23f0e07 (transient, extracted macro).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (settle)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - M1 current in wake-up, mA
     - 0.428
     - 0.371
     - 0.347
     - 0.509
   * - Settled after WU rises, ns
     - 166
     - 210
     - 200
     - 128
   * - Settled after WU falls, ns
     - 156
     - 198
     - 186
     - 120
   * - Spoiler raised after WU rises, ns
     - 244
     - 295
     - 315
     - 197
   * - Spoiler restored after WU falls, ns
     - 0.57
     - 0.76
     - 0.78
     - 0.46
   * - M1 current past 1.1 times its wake-up value after WU falls, ns
     - 4.4
     - 5.4
     - 4.9
     - 3.7
   * - M1 current at the spoiler edges over its wake-up value
     - 1.00198
     - 1.00273
     - 1.00105
     - 1.00150

The settling time meets the 1 us of row wu_settle at every corner, and the
current at the spoiler edges meets the 1.10 of row wu_sequence. Row wu_mu
holds the states that the change passes through. Against the sign-off run
at commit 6a25a9f, with the mode driver from its schematic and the load from
source, the spoiler is raised 13 to 21 ns later and restored 0.14 to
0.26 ns later, while the settling times moved by 1 ns or less.

.. figure:: plots/datasheet_wake_change.png

   M1 current and the WU, wake and spoil levels at each edge of WU, extracted
   macro, settle bench of ``signoff run -j 3 datasheet/cicada_datasheet.toml``
   at commit f0b0198, tt.

4.9 Touchstone views
--------------------

The model_noise bench writes one two-port of the macro for each mode at each
corner, cicada_macro_MODE_CORNER.s2p in its run folder, with MODE hg (HG high,
WU low), mg (HG low, MG high, WU low), lg (HG and MG low, WU low) or wu (HG
high, WU high). ``make views`` gathers the sixteen files of the last
sign-off run (build/signoff/cicada) in build/views, with the LEF abstract,
the SystemVerilog blackbox and the xschem symbol, after checking that the
three have the same pins and directions and that the macro is at most 1.2
times the area of its leaves.
The views of the macro are listed below. Only the blackbox is committed, and
every other view is built.

.. list-table::
   :header-rows: 1
   :widths: 18 32 30 20

   * - View
     - Holds
     - Made by
     - Where ``make views`` puts it
   * - LEF abstract
     - Size 241.200 by 264.400 um, the ten pins of section 2 with layer,
       box, direction and use, and every other shape as obstruction
     - ``make layout`` (layout/cicada_macro.tcl), as
       build/layout/cicada_macro.lef
     - build/views/cicada_macro.lef
   * - SystemVerilog blackbox
     - Module cicada_macro with its ten pins as wires, in the LEF's
       directions, and no behaviour
     - views/cicada_macro.sv, committed
     - build/views/cicada_macro.sv
   * - xschem symbol
     - Symbol cicada_macro with its ten pins in the blackbox's order and
       directions, for placing the macro in a schematic
     - xschem/cicada_macro.sym, committed
     - build/views/cicada_macro.sym
   * - GDS
     - The drawn macro with its four leaves, every layer
     - ``make layout``, as build/layout/cicada_macro.gds
     - not copied, stays in build/layout
   * - Touchstone, 16 files
     - S-parameters and noise parameters of one mode at one corner, in the
       form given below
     - bench model_noise of ``signoff run signoff/cicada.toml``, in
       build/signoff/cicada/spec/model_noise/CORNER
     - build/views/cicada_macro_MODE_CORNER.s2p, MODE hg, mg, lg or wu,
       CORNER tt, ss_hot, ss_cold or ff_cold

``make views`` in the ``.ci/run`` of a fresh clone of commit 5d4a77a, on
the sign-off run of the same CI, gathered the sixteen files, found the same
ten pins in the blackbox, the LEF and the symbol, and found the macro at
1.197 times the area of its leaves. The form of the Touchstone files is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Format
     - Touchstone 1, two-port, GHz, real and imaginary parts
   * - Reference impedance
     - 50 ohm at both ports
   * - Port 1
     - RFIN pin with the 150 fF pad included, the model's reference plane
   * - Port 2
     - RFOUT behind an ideal DC block, with no mixer load
   * - S-parameters
     - 0.1 to 10 GHz in 10 MHz steps (ngspice ``.sp``)
   * - Noise block
     - 2.30 to 2.60 GHz in 10 MHz steps: Fmin in dB, Gamma_opt as magnitude
       and angle, Rn over 50 ohm
   * - Bias
     - the corner's VDD through the bond wire, 100 uA into IBIAS, the
       corner's temperature, all stated in the header
   * - Included
     - the source and tank coils of spice/cicada_lna.spice

The noise parameters are fitted at every frequency of the block from the same
rings as section 4.4, each ring point being one ``.noise`` sweep whose source
impedance follows its inductor or capacitor away from 2.44 GHz. The fit is
referred to a source at 290 K, and the rings are run with the mixer gate at
RFOUT, so the noise of its devices is part of them. The files carry M1's
estimated gate resistance (section 4.4), so their NF at 50 ohm is the model's
figure with that term. Gamma_opt must lie inside the ring at each frequency,
or the bench fails.

The bench reads each file back with scikit-rf and takes NF at 50 ohm through
the board and the gain into the mixer at 2.44 GHz from it again. Row
view_error holds the largest distance from the bench's own figures to
0.01 dB. In ``signoff run -j 6 signoff/cicada.toml`` at commit 23f0e07
(model of the extracted macro) the files gave 3.8e-6 dB or less in NF and no
difference in gain at the four corners.

The low-gain noise parameters at 2.44 GHz below come from the same runs,
without the gate resistance, as in section 4.4. The low-gain ring has the
wake-up radius of 0.8 (doc/failures.rst section 36).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Low gain (model)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Fmin, dB
     - 6.41
     - 7.38
     - 5.95
     - 5.57
   * - Rn, ohm
     - 485
     - 639
     - 415
     - 382
   * - Gamma_opt
     - 0.857 at 46.3 deg
     - 0.857 at 47.4 deg
     - 0.855 at 47.0 deg
     - 0.858 at 44.8 deg
   * - NF at 50 ohm, fit carried through the board, dB
     - 7.23
     - 8.22
     - 6.73
     - 6.38
   * - Gain into the mixer, model chain, dB
     - 6.72
     - 7.06
     - 7.43
     - 6.33

Over the block the high-gain fit at tt moves as below (same runs, without
the gate resistance). The rms residual of every fit in the three modes is
0.004 dB or less at the four corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - High gain, tt (model)
     - 2.30 GHz
     - 2.44 GHz
     - 2.60 GHz
   * - Fmin, dB
     - 1.07
     - 1.13
     - 1.20
   * - Rn, ohm
     - 55.6
     - 54.8
     - 54.0
   * - Gamma_opt
     - 0.850 at 46.7 deg
     - 0.844 at 49.1 deg
     - 0.836 at 51.7 deg

The low-gain NF at 50 ohm agrees with the noise_sweep column of section 4.2,
which comes from the transistor runs of another configuration.

4.10 Power-down
---------------

With EN low the mirror's source switch MEN opens, so the chip's reference,
which stays enabled, runs out of compliance and the IBIAS pin rises to the
reference's supply. The pass switch between the mirror's diode node and the
isolation resistor opens with it, and a clamp holds M1's gate at VSS. The
macro then takes only leakage from VDD and IBIAS. When EN rises, MEN pulls
the diode node down to its operating point, and M1's gate charges through
the pass switch and the isolation resistor. The pass switch joins the
resistor's far end, which a 0.26 pF MOS capacitor holds quiet at RF, so the
switch never carries the gate's RF swing. The mode driver's output pfets are
high-Vt devices, because their off leakage would otherwise dominate at the
fast hot end.

The table below gives the rows of the pd testbench in ``signoff run -j 6
signoff/cicada.toml`` at commit 207d7f2 on the extracted macro. The testbench
holds HG high, powers the macro down from high gain, turns it on into high
gain, powers it down again, raises WU while it is off and turns it on into
wake-up. The off current is the macro's VDD current and the reference leg's
current into IBIAS added as magnitudes, in the worse of the two off states,
averaged over the last 0.5 us of each. The turn-on is the time after EN
rises, through the kit's buffer, for M1's current to stay within 2 % of its
final value, and the turn-off the time for it to fall below 1 % of its on
current.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (extracted macro)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Off current, uA (row pd_current, at most 1)
     - 0.020
     - 0.028
     - 0.017
     - 0.016
   * - Turn-on into high gain, ns
     - 234
     - 355
     - 572
     - 177
   * - Turn-on into wake-up, ns
     - 232
     - 305
     - 322
     - 180
   * - Turn-off, ns (row pd_turn_off, at most 1000)
     - 7.4
     - 14.6
     - 10.8
     - 4.2
   * - IBIAS pin with EN high, V (row ibias_pin, at most 1.0)
     - 0.787
     - 0.798
     - 0.844
     - 0.772
   * - IBIAS pin with EN low, V
     - 1.80
     - 1.62
     - 1.62
     - 1.98
   * - M1's gate with EN low, uV
     - 4.6
     - 8.3
     - 4.5
     - 3.0
   * - M1's current with EN low, nA
     - 0.74
     - 1.33
     - 0.52
     - 0.59

The row pd_turn_on takes the slower of the two turn-ons at each corner, at
most 1000 ns. The turn-on at ss_cold is set by the gate's time constant
through the pass switch, which conducts weakly with its channel at 0.84 V
there, and the isolation resistor. Over mismatch at ss_cold, and with a slow
nfet and a fast pfet at 1.62 V and -20 C, the turn-on exceeds 0.6 us. That
comes from runs on the extracted macro in the way of the pd testbench, made
outside the project's configurations and records; no configuration runs
those cases. With EN low the spoiler follows WU: the spoil line sits at VDD
within 0.01 % with WU high in the second off state.

``signoff run -j 5 crossings/cicada_crossings.toml`` at the same commit
ended SIGNOFF PASS and gives the off current at the crossing corners below.
The fast hot crossing (ff, 1.98 V, 85 C) is held to 2 uA, the others to
1 uA. The turn-on is 421 ns or less and the turn-off 12.8 ns or less at every
crossing.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Crossing
     - Off current, uA
     - Turn-on, ns
   * - ff, 1.98 V, 85 C, low R and C
     - 0.310
     - 182
   * - ff, 1.62 V, 85 C, low R and C
     - 0.168
     - 198
   * - ff, 1.62 V, 85 C, high R and C
     - 0.169
     - 299
   * - ss, 1.62 V, 85 C, low R and C
     - 0.027
     - 244
   * - ss, 1.62 V, -20 C, low R and C
     - 0.016
     - 421
   * - ff, 1.98 V, -20 C, high R and C
     - 0.017
     - 280

At the fast hot end most of the off current is the mode driver's: its six
1.3 um pfet_01v8 devices leak about 65 nA each, and its own VDD current is
132 to 263 nA there, according to the state of HG and WU
(benches/driver_leakage.sp, run with ``signoff sim signoff/mode_driver.toml
driver_leakage --corner ff_cold --at temp=85`` at commit 8919f2c on the
extracted driver before MG; the bench holds no row, so ``signoff run`` does
not run it). The same run on the driver with MG (commit d0cb8a5, all 16
states of EN, WU, HG and MG) gave 263.6 nA at worst on the extracted driver, with EN, WU, HG and MG
high, against 263.2 nA before, because its new gates use high-Vt pfets. The kit's models
have igcmod = 0, so gate tunnelling is not simulated in any of these
figures.

.. figure:: plots/datasheet_power_down.png

   M1's current and gate at each EN edge of the pd testbench at the four
   corners, extracted macro, from ``signoff run -j 6 signoff/cicada.toml`` at
   commit 207d7f2, drawn by ``python3 doc/plot_datasheet.py power_down``.

In power-down the input is a reactive termination and the macro still
isolates RFOUT from the antenna. The table below gives the off_state
testbench of datasheet/cicada_datasheet.toml, run as ``signoff sim
datasheet/cicada_datasheet.toml off_state --corner C`` at each corner at
commit 207d7f2 on the extracted macro, with EN low, HG high and WU low, at
the ports of the sparam testbench (the source side of the gate coil, and
RFOUT with the mixer load attached). Each figure is the worst from 2.40 to
2.48 GHz. The same figures are printed rows (s11_off, s21_off, s12_off,
s22_off, no limits) of datasheet/cicada_datasheet.toml, so the first step of
``make datasheet`` prints them at the four corners; that whole run was not
made on the macro with EN.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure, EN low (extracted macro)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S11, dB
     - -4.14
     - -3.39
     - -3.89
     - -4.90
   * - S21, dB
     - -36.55
     - -36.09
     - -36.25
     - -37.17
   * - S12, dB
     - -36.14
     - -35.62
     - -35.90
     - -36.72
   * - S22, dB
     - -7.28
     - -6.38
     - -6.45
     - -8.47

4.11 Mid gain
-------------

With HG low, MG high and WU low the mode driver holds the split cascode as
in high gain and turns on the 80 um pfet in series with the two mid-gain
bars, so about 110 ohm joins the full-bias spoiler's 148 ohm across the tank
(both at tt, the small-signal resistance of the bars and their switch alone
with the schematic's sizes on the kit's models, from an ngspice operating
point run by hand and not kept in the project). The gain falls by about 6 dB,
which spaces high, mid and low gain evenly, and the cascode still carries
all of M1's current to RFOUT, so its channel noise stays inside it and the
NF rises only by the bars' share at the output. The split's own mid state
(cg_hi and cg_lo both high) is never used, because its NF reaches 4.46 dB
at ss_hot (doc/design_review.rst section 10). In wake-up the driver keeps
the mid-gain bars off whatever MG says.

The table below comes from the whole ``signoff run -j 6 signoff/cicada.toml
--out /tmp/full2`` at commit b38a90a on the extracted macro (benches ac,
tran, noise and sparam). The transient step is taken from a -40 dBm tone
while HG falls as MG rises through the kit's buffers, and back, and the
worse of the two edges is given. S12 is taken at the ports of the sparam
testbench.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Mid gain (extracted macro)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain at 2.44 GHz, dB
     - 12.60
     - 13.06
     - 13.45
     - 12.20
   * - Step from high gain, ac, dB (row step_mg, 4.5 to 7.5)
     - 5.82
     - 5.62
     - 5.63
     - 5.94
   * - Step from high gain, transient, dB (row mode_step_mg)
     - 5.82
     - 5.62
     - 5.63
     - 5.94
   * - NF at 2.44 GHz, dB (row nf_mg, at most 4.5)
     - 2.19
     - 2.74
     - 1.94
     - 1.75
   * - Worst S11, 2.40 to 2.48 GHz, dB (row s11_mg, at most -8)
     - -17.05
     - -19.94
     - -18.89
     - -14.06
   * - Least mu, 0.1 to 10 GHz (row mu_mg, above 1)
     - 1.595
     - 1.615
     - 1.612
     - 1.573
   * - Worst S12, 2.40 to 2.48 GHz, dB
     - -38.45
     - -38.91
     - -38.84
     - -37.94

The extra damping raises mu in mid gain above that of high gain. With MG
high and HG high the gain is that of high gain within 0.0001 dB at every
corner, as the truth table requires. The planted fault
mid_bar_on_in_high_gain, whose mid-gain gate ignores HG, drops it by about
6 dB and fails gain_hg. At the seven crossing corners nf_mg is 1.63 to 2.89 dB
(doc/crossings.rst).

In mid gain the transient P1dB is -3.57 dBm or higher and the IIP3 -1.03 dBm
or higher at the four corners (doc/linearity.rst section 2.2). The mid-gain
switch costs high gain some linearity: off, its drain junction sits at zero
bias against its well while RFOUT swings, and the transient high-gain P1dB
fell from -5.04 to -7.43 dBm at tt. Row im3_slope_high of the linearity
record (3.71 at ff_cold against 3.5) is open for that reason
(doc/failures.rst section 46). Section 4.6 predates the switch.

4.12 Integrator's figures
-------------------------

The figures below are those that the receiver's integration needs beyond the
rows: the output match into the mixer, the reverse isolation that holds the
LO leaking back from the mixer's gate, the phase step that the demodulator
sees when the gain changes, and the gain from the supply to the mixer gate.
They come from ``signoff run -j 3 datasheet/cicada_datasheet.toml --out
/tmp/ds2`` at commit 3eb2c28 (benches sparam, integrator and off_state, the
circuit and layout of b38a90a) on the extracted macro, except S12 in the on
states, which is the sparam bench of ``signoff run -j 6 signoff/cicada.toml
--out /tmp/full2`` at commit b38a90a. The ports are those of the sparam
testbench: the source side of the gate coil, and RFOUT behind an ideal DC
block with the mixer load attached.

S22 is the match of RFOUT with the mixer gate on it, seen from a 50 ohm
port, so it is poor by design in high and low gain and close to total
reflection in wake-up, where the spoiler is out. The mixer is driven as a
voltage, not matched.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - S22, worst from 2.40 to 2.48 GHz, dB
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - High gain
     - -8.04
     - -6.94
     - -7.04
     - -9.48
   * - Mid gain
     - -20.73
     - -15.78
     - -16.18
     - -26.82
   * - Low gain
     - -7.79
     - -6.68
     - -6.80
     - -9.26
   * - Wake-up
     - -1.76
     - -1.80
     - -1.77
     - -1.80
   * - Wake-up, low gain
     - -1.59
     - -1.66
     - -1.61
     - -1.59
   * - Power-down
     - -7.25
     - -6.32
     - -6.38
     - -8.47

Row s12 holds the worst S12 over the on states to -30 dB at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - S12, worst from 2.40 to 2.48 GHz, dB
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - High gain
     - -36.27
     - -37.00
     - -36.91
     - -35.48
   * - Mid gain
     - -38.45
     - -38.91
     - -38.84
     - -37.94
   * - Low gain
     - -40.49
     - -40.59
     - -40.55
     - -40.35
   * - Wake-up
     - -34.75
     - -35.29
     - -35.54
     - -34.15
   * - Wake-up, low gain
     - -37.74
     - -37.48
     - -37.84
     - -37.95
   * - Power-down
     - -36.12
     - -35.58
     - -35.86
     - -36.72

The phase step is that of the mixer-gate voltage over the source EMF at
2.44 GHz. Mid and low gain keep the tank as it is in high gain and move the
phase by 4.2 degrees or less, while the wake-up states change the tank's
damping and the input match with M1's current, so their phase moves with the
corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Gain phase at 2.44 GHz less high gain's, degrees
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - High gain
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - Mid gain
     - 0.3
     - 2.2
     - 1.8
     - -1.0
   * - Low gain
     - 3.9
     - 3.4
     - 3.8
     - 4.2
   * - Wake-up
     - -8.3
     - -28.7
     - -21.7
     - 8.3
   * - Wake-up, low gain
     - -1.0
     - -24.9
     - -16.1
     - 18.0
   * - Power-down
     - -21.6
     - -20.9
     - -20.7
     - -22.1

The supply gain is the mixer-gate voltage over a test signal on the supply
side of the 1 nH bond wire, with the source EMF at rest. At 2.44 GHz the
supply reaches RFOUT through the tank coil, and the on-chip bypass and the
tank's damping hold it 22 dB or more below the supply. At 1 MHz the tank coil
is a short, and the mixer's own coupling capacitor and bias resistor set the
figure in every state.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - VDD to mixer gate at 2.44 GHz, dB
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - High gain
     - -29.7
     - -28.4
     - -29.0
     - -30.8
   * - Mid gain
     - -30.0
     - -29.0
     - -29.5
     - -30.8
   * - Low gain
     - -32.0
     - -31.1
     - -31.7
     - -33.0
   * - Wake-up
     - -22.4
     - -22.5
     - -22.5
     - -23.0
   * - Wake-up, low gain
     - -22.0
     - -22.4
     - -22.2
     - -22.6
   * - Power-down
     - -27.8
     - -26.9
     - -27.4
     - -28.7

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - VDD to mixer gate at 1 MHz, dB
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - High gain
     - -18.3
     - -16.0
     - -16.5
     - -20.8
   * - Mid gain
     - -18.3
     - -16.0
     - -16.5
     - -20.8
   * - Low gain
     - -18.1
     - -15.9
     - -16.4
     - -20.6
   * - Wake-up
     - -18.1
     - -15.9
     - -16.3
     - -20.6
   * - Wake-up, low gain
     - -18.1
     - -15.9
     - -16.3
     - -20.6
   * - Power-down
     - -18.1
     - -15.9
     - -16.3
     - -20.6

In power-down the input is a reactive termination and the macro still
isolates RFOUT from the antenna (bench off_state).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Power-down, EN low
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S11, worst from 2.40 to 2.48 GHz, dB
     - -4.15
     - -3.40
     - -3.90
     - -4.91
   * - S21, worst from 2.40 to 2.48 GHz, dB
     - -36.54
     - -36.06
     - -36.22
     - -37.16
   * - S12, worst from 2.40 to 2.48 GHz, dB
     - -36.12
     - -35.58
     - -35.86
     - -36.72


5. Off-chip match and passives
==============================

The match is a pi section on the board, set once on the extracted core at tt
and used for every corner and mode (doc/match.rst), and it is kept for the
extracted macro. The parts below complete the macro, and the drawn parts of
its load and bias are listed with them.

.. list-table::
   :header-rows: 1
   :widths: 34 22 18 26

   * - Part
     - Value
     - Q at 2.44 GHz
     - Where
   * - Shunt capacitor, antenna side
     - 1.1 pF
     - 50
     - board
   * - Gate coil
     - 8.5 nH
     - 30
     - board
   * - Pad at RFIN
     - 150 fF
     -
     - pad ring
   * - Source coil
     - 1.3 nH
     - 10
     - cicada_lna, not drawn
   * - Tank coil
     - 7 nH
     - 8
     - cicada_lna, not drawn
   * - Tank trim, MIM
     - 10.75 um x 10.75 um
     -
     - cicada_load, drawn
   * - Trim damping, res_generic_po, W 40 um, L 14.44 um, on the trim's VDD
       side
     - 20 ohm
     -
     - cicada_load, drawn
   * - Q-spoiler, fixed res_high_po bar, W 1.41 um, L 20 um
     - 4.9 kohm
     -
     - cicada_load, drawn
   * - Q-spoiler, two switched res_high_po bars (W 5.73 um, L 2.33 um) and a
       60 um pfet
     - 150 ohm with the fixed bar
     -
     - cicada_load, drawn
   * - Bias isolation resistor, res_high_po, W 0.69 um, L 20 um
     -
     -
     - bias_iso, drawn

The coils are lumped models with a series resistance fixed at 2.44 GHz,
because Magic extracts no inductance. The full-bias spoiler comes to about
177 ohm at ss_hot, where the pfet's 65 ohm on-resistance is counted.

The 20 ohm of the trim damping include 2.6 ohm in its two rows of contacts,
which the kit's res_generic_po model leaves out. The body is sized for the
remaining 17.4 ohm, so the simulations hold 17.4 ohm and the contacts add
the rest. The trim was 11.25 um on the extracted core. The extracted macro
puts about 26 fF more on RFOUT, mostly from the load's out band and its
straps and around the trim's own plates, and at 11.25 um the tank peaked at
2.410 GHz at tt, so the trim was cut to 10.75 um (doc/failures.rst section
37). Magic also counts the metal4-over-metal3 overlap across the trim
between its plates, which the top plate shields, so the trim is now
11.05 um, set so that the tank peak at tt lies either side of 2.44 GHz with
the overlap counted (2.430 GHz, row tank_centre) and removed (2.453 GHz).
doc/tank_overlap.txt records both runs (doc/failures.rst section 42).

6. Layout
=========

Every on-chip device of the macro is drawn in Magic, in four leaves with a
script each, and layout/cicada_macro.tcl places the leaves and draws the
straps, pins and supply runs between them. The macro measures 241.20 um by
264.40 um, 63,778 um2 by signoff's figure, which is 1.197 times the 53,286
um2 of its leaves (at most 1.2, checked by ``make views``). The leaves are
listed below with their sizes as their scripts print them in ``make
layout`` and their areas as signoff gives them.

.. list-table::
   :header-rows: 1
   :widths: 14 22 40 12 12

   * - Leaf
     - Script
     - Contents
     - Size, um
     - Area, um2
   * - cicada_core
     - layout/cicada_core.tcl
     - M1 and the cascode, the bias mirror with the wake-up mirror and its
       switch, the mirror's source switch MEN, the DC block, the bypass
       capacitors and the decoupling bank
     - 176.95 x 264.40
     - 46,819
   * - cicada_load
     - layout/cicada_load.tcl
     - The tank trim with its damping resistor, the three spoiler bars with
       their pfet switch, and the two mid-gain bars with theirs
     - 46.00 x 67.00
     - 3,083
   * - mode_driver
     - layout/mode_driver.tcl
     - The HG, MG, WU and EN gates that drive cg_hi, cg_lo, mid_n, wake,
       spoil, enable and disable, with the RC and NAND that delay spoil
     - 57.40 x 54.80
     - 3,146
   * - bias_iso
     - layout/bias_iso.tcl
     - The pass switch from IBIAS with its MOS bypass, the bias isolation
       resistor to the gate of M1, and the gate clamp
     - 5.00 x 47.89
     - 238

The core and the load sit on the macro's bottom edge, so the core's RFIN and
src plates and the load's out band end in pins on that edge, and the load
stands 1.45 um beside the core's out port, joined to it by 3.7 um of metal3.
The mode driver is mirrored and stands on the load, so its inputs face the
right edge, where HG, MG, WU and EN are pins on short metal2 stubs. Its
outputs drop on metal3 in a 4.3 um channel between the core's bank and the
driver. cg_hi and cg_lo run west on metal3 and rise onto the top plates of
the core's cg_hi and cg_lo bypass capacitors, which are the same nets as the
core's ports. enable and disable run west on metal2 across the core under
the bypass capacitors' ground plates to the isolation leaf at the left edge,
where IBIAS comes in on metal4 straight onto the leaf's pad. wake runs on
metal2 under the out strap into the core's wake port, crossing RFOUT once at
right angles, and spoil and mid_n come down their columns onto the load's
top-edge pins, clear of every RF net. VDD and VSS come down on metal5 from
the top edge onto the core's own metal5 sheets, and the driver and the load
are fed by a metal4 VSS run across the top of the bank and a metal5 VDD
branch.

.. figure:: plots/cicada_macro.png

   The drawn macro, with the core on the left, the load at the lower right
   and the mode driver above it, from build/layout/cicada_macro.gds by
   ``make plots`` at commit 3eb2c28, whose layout is that of b38a90a.

The extracted couplings from the mode lines to the RF nets are below, from
``signoff extract`` of the macro at commit 8a48621. mid_n, MG, HG, WU and EN
couple to no RF net.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - RF net
     - Mode line
     - At commit 529ca72, fF
     - Compacted, fF
   * - rfin
     - enable
     - 4.20
     - 4.21
   * - gate
     - enable, disable
     - 0.13, 0.22
     - 0.47, 0.88
   * - rfout
     - wake
     - 0.54
     - 0.68
   * - rfout
     - spoil
     - 0.01
     - 0.47
   * - gate, casc, src, rfout
     - cg_hi, cg_lo
     - unchanged, inside the core
     - unchanged

In the core, M1 and the cascode are drawn as one stacked row
(layout/stacked_row.tcl). Every casc strip is a diffusion shared by one M1
gate and one cascode gate, and one metal1 bus over the row joins the casc
strips. The cascode has M1's 140 fingers of 2 um, drawn as seven units of 20
(MM, MH1 to MH3 and MD1 to MD3) and interdigitated, in mirror order between
the row's two halves. The core's extraction holds 48.0 fF of wiring on casc,
against 236.2 fF when the cascode was a row of its own (doc/design_review.rst
section 5). M1's gates are contacted at one end only, because the cascode
gates hold the other end (section 4.4).

.. figure:: plots/cicada_core.png

   The drawn core with the stacked row, from build/layout/cicada_core.gds
   by ``make plots``.

The layout runs below were made at commit b38a90a, each with ``--out`` to a
folder of its own, and each ended SIGNOFF PASS. The areas are signoff's
figures.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Run
     - Checks passed
   * - ``signoff run -j 2 signoff/cicada_macro.toml``
     - DRC, LVS and extraction of the macro (63,778 um2), of the load
       (3,083 um2) and of the isolation leaf (238 um2), the macro's LEF, its
       own rows, among them the high-gain gain of the extracted macro with
       the board, coils and mixer as fixtures, and its planted fault
   * - ``signoff run -j 1 signoff/cicada_core.toml``
     - DRC, LVS and extraction of the core (46,819 um2), row core_gain_hg on
       the extracted core with the rest of the macro as fixtures, and its
       planted fault
   * - ``signoff run -j 1 signoff/mode_driver.toml``
     - DRC, LVS and extraction of the driver (3,146 um2) and its own rows,
       among them the cascode-gate edges at ss_cold (3.30 ns, with the MG
       edges)

The coils, the pad and the routes from the macro's pins to the pad and to
the mixer are not drawn. The coils are lumped models (section 5), and each
route is a 30 fF estimate in spice/cicada_lna.spice.

7. Behaviour at the edges
=========================

Each case below is one bench of ``signoff run -j 3
datasheet/cicada_datasheet.toml`` at commit f0b0198 at tt, on the extracted
macro (transistor simulation), with WU low unless named.

7.1 IBIAS open
--------------

With no reference current the mirror carries none, the gate of M1 sits at
0 V and the macro is off. The table below compares the pin open with the
100 uA reference (bench ibias_open, operating point and ac at 2.44 GHz).

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - 100 uA into IBIAS
     - IBIAS open
   * - Supply current from VDD
     - 3.33 mA
     - 6.1 nA
   * - IBIAS pin voltage
     - 0.79 V
     - 0 V
   * - Gain, high gain
     - 18.40 dB
     - -25.47 dB
   * - Gain, low gain
     - 6.72 dB
     - -25.17 dB
   * - S11 at 2.44 GHz, high gain
     - -25.7 dB
     - -2.4 dB

The input is then mismatched and the signal reaches the mixer only through
the off devices' capacitance. The return to operation after the current is
restored was not simulated.

7.2 HG at mid-rail
------------------

HG was driven straight from a source at 0, 0.9 and 1.8 V (bench hg_mid). The
extracted macro is flat, so a copy of the mode driver from its schematic, on
a supply of its own beside the macro, gives the driver's through-current.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - HG 0 V
     - HG 0.9 V
     - HG 1.8 V
   * - Gain
     - 6.71 dB
     - 18.39 dB
     - 18.40 dB
   * - Supply current from VDD
     - 3.33 mA
     - 3.60 mA
     - 3.33 mA
   * - Mode driver through-current
     - 4.9 nA
     - 0.27 mA
     - 5.3 nA
   * - cg_hi
     - 0 V
     - 1.79 V
     - 1.80 V
   * - cg_lo
     - 1.80 V
     - 0.38 V
     - 0 V

At 0.9 V the macro is in high gain but only 20 to 50 mV above the driver's
switching levels. cg_hi crosses half the supply at HG = 0.88 V and cg_lo at
0.85 V, and the driver draws at most 0.49 mA, at HG = 0.875 V. HG must
therefore be driven to the rails. In the chip it comes from a
sky130_fd_sc_hd buffer.

7.3 0 dBm input
---------------

A 0 dBm tone was applied for 20 ns and ramped off over one cycle, with a
-40 dBm tone throughout (bench large_signal, transient). The output swing and
the gain are the fundamental at the mixer gate, and the recovery time runs
from the start of the ramp until the -40 dBm gain stays within 0.1 dB of its
value from 90 to 100 ns. The gain is taken in windows of four cycles
(1.64 ns), which sets the resolution of the recovery time.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - High gain
     - Low gain
   * - Swing at the mixer gate at 0 dBm, peak
     - 1.73 V
     - 0.58 V
   * - Gain at 0 dBm
     - 14.69 dB
     - 5.13 dB
   * - Supply power at 0 dBm
     - 18.6 mW
     - 29.7 mW
   * - Gain at -40 dBm after recovery
     - 18.39 dB
     - 6.71 dB
   * - Recovery to within 0.1 dB
     - 26.7 ns
     - 26.7 ns

Both modes recover within the same four-cycle window. The supply current
rises with the tone because M1 rectifies it. In high gain the fundamental
alone swings the mixer gate from about -1.13 to 2.33 V around its 0.6 V
bias, beyond the 1.8 V rating of its nfet_01v8. The mixer
must tolerate that swing or the chip must select low gain before such a
signal arrives.

7.4 Supply edges
----------------

The table below repeats the main figures at 1.62 and 1.98 V with tt devices
at 27 C (benches ac, noise_sweep and sweep of ``signoff run -j 3
datasheet/cicada_datasheet.toml`` at commit f0b0198, rows with ``at = {vdd =
[1.62, 1.98]}``). The 1.80 V column is the tt column of section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Gain, high gain
     - 18.37 dB
     - 18.40 dB
     - 18.50 dB
   * - Gain, low gain
     - 6.70 dB
     - 6.72 dB
     - 6.80 dB
   * - Gain step
     - 11.67 dB
     - 11.69 dB
     - 11.70 dB
   * - S11, high gain
     - -20.72 dB
     - -19.38 dB
     - -18.27 dB
   * - S11, low gain
     - -15.49 dB
     - -14.63 dB
     - -13.85 dB
   * - NF, high gain
     - 1.94 dB
     - 1.86 dB
     - 1.80 dB
   * - Supply power, high gain
     - 5.05 mW
     - 6.18 mW
     - 7.41 mW

7.5 WU at mid-rail
------------------

WU was driven straight from a source at 0, 0.9 and 1.8 V with HG high
(bench wu_mid, operating point and ac at 2.44 GHz). The copy of the mode
driver from its schematic, on a supply of its own with HG high, gives the
through-current of its WU inverters.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - WU 0 V
     - WU 0.9 V
     - WU 1.8 V
   * - Gain
     - 18.40 dB
     - 19.87 dB
     - 19.87 dB
   * - Supply current from VDD
     - 3.33 mA
     - 0.47 mA
     - 0.43 mA
   * - M1 current
     - 3.33 mA
     - 0.43 mA
     - 0.43 mA
   * - Mode driver through-current
     - 5.3 nA
     - 42 uA
     - 4.8 nA
   * - wake and spoil
     - 0 V
     - 1.80 V
     - 1.80 V

At 0.9 V the macro is in wake-up but only about 20 mV above the driver's
switching levels. wake crosses half the supply at WU = 0.877 V and spoil at
0.878 V, and the driver draws at most 68 uA, at WU = 0.88 V. WU must
therefore be driven to the rails, as it is by the chip's sky130_fd_sc_hd
buffer.

8. Runs
=======

Every run below was made on the drawn design with the stacked core and the
damped trim, and simulates the whole macro extracted from its layout. The
runs at commits 23f0e07 and f0b0198 predate the EN pin, with an ideal
reference and the 10.75 um trim. The runs at commit 207d7f2 hold the EN pin,
the pfet reference leg and the 11.05 um trim. The runs at commit b38a90a
hold the MG pin, the compacted floorplan and the 9.4 um trim. Mismatch is
not repeated here,
and its figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - Run
     - Figures
   * - ``signoff run -j 6 signoff/cicada.toml`` at commit 23f0e07, four
       corners, extracted macro. It ended SIGNOFF PASS with every row met,
       wu_nf and the stretch rows included, and printed no error line.
       Commit f0b0198 changes only the pin directions of the LEF.
     - Cells marked (ac), (noise) and (sparam), the IBIAS pin voltages and
       src current in section 2, the tank peaks of section 4.3, the
       wake-up gain, NF, S11 and mu of section 4.7, and the settle table at
       four corners in section 4.8.
   * - Benches model and model_noise of the same run, model of the
       extracted macro
     - Cells marked (model), sections 4.4 and 4.5, the wake-up noise
       parameters and receiver NF of section 4.7, section 4.9 with its
       read-back of the Touchstone files, and both NF contour plots.
   * - ``signoff run -j 3 datasheet/cicada_datasheet.toml``, the first step
       of ``make datasheet``, at commit f0b0198 after ``make netlists
       layout``, four corners with WU low and high, supply edges at tt,
       extracted macro. It ended SIGNOFF PASS in 2 min 2 s (spec check
       121 s).
     - Cells marked (sweep) and (noise_sweep), section 4.3, the wake-up
       power and M1 current of section 4.7, the tt table of section 4.8,
       section 7, and the plots of gain, S11 and NF against frequency and of
       the mode change, drawn by ``python3 doc/plot_datasheet.py``.
   * - ``make linearity`` (``signoff run -j 1
       linearity/cicada_linearity.toml`` and its compare step), four
       corners, at commit f0b0198, extracted macro, 29 min 12 s on one core
       with other runs beside it. It ended SIGNOFF PASS with every row met,
       im3_slope_high included (3.21 to 3.495), and the compare step exited
       zero.
     - Cells marked (transient) and (two-tone transient), the wake-up
       compression and IIP3 of section 4.7, the compression plot of section
       4.6 and the model-against-transient differences of section 4.2
       (doc/linearity.rst).
   * - ``.ci/run`` on a fresh clone of commit 5d4a77a (``make check``, then
       ``make views``), which ended with every configuration SIGNOFF PASS
     - The views of section 4.9.
   * - ``signoff run -j 6 signoff/cicada.toml`` at commit 207d7f2, four
       corners, extracted macro. It ended SIGNOFF PASS with every row met
       and printed no error line.
     - Section 4.10 (bench pd), the IBIAS pin voltages and src current in
       section 2, the tank peak and trim of section 5, and the power-down
       plot.
   * - ``signoff sim datasheet/cicada_datasheet.toml off_state --corner C``
       at each corner, at commit 207d7f2, extracted macro
     - The off-state S-parameters of section 4.10.
   * - ``signoff run -j 5 crossings/cicada_crossings.toml`` at commit
       207d7f2, seven crossing corners, extracted macro. It ended SIGNOFF
       PASS in 2 min 27 s.
     - The crossing table of section 4.10.
   * - ``signoff run -j 6 signoff/cicada.toml --out /tmp/full2`` at commit
       b38a90a, four corners, extracted macro. It ended SIGNOFF PASS with
       every row met, all five of its faults caught, and printed no error
       line.
     - Section 4.11 and the mid-gain S12 and mu of section 4.12.
   * - ``signoff run -j 2 crossings/cicada_crossings.toml --out
       /tmp/cross2`` at commit b38a90a, seven crossing corners, extracted
       macro. It ended SIGNOFF PASS.
     - doc/crossings.rst and the crossing NF of section 4.11.
   * - ``signoff run -j 3 datasheet/cicada_datasheet.toml --out /tmp/ds2``
       at commit 3eb2c28, whose circuit and layout are those of b38a90a,
       four corners, extracted macro
     - Section 4.12.
   * - ``signoff run -j 5 linearity/cicada_linearity.toml --out /tmp/lin2``
       and its compare step, at commit 3eb2c28, four corners, extracted
       macro. It ended SIGNOFF FAIL on im3_slope_high alone, and the
       compare step exited non-zero on the high-gain IIP3 at ss_hot.
     - The mid-gain linearity of section 4.11 and doc/linearity.rst section
       2.2.
   * - ``signoff run`` of signoff/cicada_macro.toml (-j 2),
       signoff/cicada_core.toml (-j 1) and signoff/mode_driver.toml (-j 1)
       at commit b38a90a, each SIGNOFF PASS
     - Areas, DRC, LVS, extraction and LEF in section 6.
   * - ``make layout`` at commit b38a90a and ``make plots`` at commit
       3eb2c28
     - Sizes of the macro and its leaves in section 6, the LEF pins of
       section 2 and the macro's picture. The core's picture is unchanged
       since commit 207d7f2.
