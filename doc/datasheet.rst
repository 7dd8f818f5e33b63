=====================================
cicada-rx datasheet
=====================================

1. Description
==============

cicada-rx is a 2.44 GHz low-noise amplifier hard macro on SKY130 for the
receiver of a wearable patient-monitor radio. It is an inductively degenerated
cascode of nfet_01v8 devices whose input device is sized for a simultaneous
noise and power match. A split cascode gives a high-gain and a low-gain mode
12 dB apart, selected by the HG pin. The load is an LC tank with a res_high_po
Q-spoiler, and it drives the gate of the chip's mixer directly. The WU pin
selects a wake-up mode, in which M1 runs at about an eighth of its current
and the Q-spoiler is raised, for the chip's duty-cycled wake-up receiver.

The macro is shown below with its off-chip match.

::

                  off-chip                    |              cicada_lna
                                              |
 source ---+---[ gate coil 8.5 nH ]---+- RFIN -|--[ DC block ]--+-- gate of M1
  50 ohm   |                          |       |                |
        1.1 pF                   pad 150 fF   |    IBIAS --[ isolation R ]
           |                          |       |     (mirror MB, and MW through
           |                          |       |      switch MS when wake is high)
          VSS                        VSS      |
                                              |   M1 drain --> cascode split
                                              |     main 1/4   gate on VDD      --> RFOUT
                                              |     high 3/4   gate cg_hi = HG  --> RFOUT
                                              |     dump 3/4   gate cg_lo = !HG --> VDD
                                              |   M1 source --[ source coil 1.3 nH ]-- VSS
                                              |
                                              |   RFOUT --[ tank 7 nH | trim | fixed spoiler bar ]-- VDD
                                              |   RFOUT --[ switched spoiler bar ]--[ pfet, gate spoil ]-- VDD
                                              |   RFOUT --> mixer gate (next stage)
                                              |   HG --> mode_driver --> cg_hi, cg_lo
                                              |   WU --> mode_driver --> wake, spoil

In high gain the main quarter and the high half of the cascode carry the
signal current to the tank. In low gain the high half is off and the dump
half steers three quarters of the current to VDD. M1 always sees the same
cascode width, so the input match holds in both modes.

WU selects the bias and the load, and HG keeps selecting the cascode split,
as the table below shows. With WU high the switch MS puts the wake-up mirror
fingers MW in parallel with MB, so the same 100 uA reference sets a lower M1
current, and the switched spoiler bar is opened so that only the fixed bar
loads the tank.

.. list-table::
   :header-rows: 1
   :widths: 10 10 24 28 28

   * - WU
     - HG
     - Mode
     - Cascode units that conduct
     - Q-spoiler
   * - 0
     - 1
     - high gain
     - main and high, to RFOUT
     - both bars, 150 ohm
   * - 0
     - 0
     - low gain
     - main to RFOUT, dump to VDD
     - both bars, 150 ohm
   * - 1
     - 1
     - wake-up
     - main and high, to RFOUT
     - fixed bar only
   * - 1
     - 0
     - wake-up, low gain
     - main to RFOUT, dump to VDD
     - fixed bar only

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
     - High selects high gain and low selects low gain, at 1.8 V CMOS levels.
   * - WU
     - CMOS input
     - High selects the wake-up bias and load, low the full bias, at 1.8 V
       CMOS levels. HG selects the gain in either state.
   * - IBIAS
     - Current input
     - 100 uA flows into the pin. The pin sits at 0.79 V at tt and at 0.84 V
       at ss_cold, so the reference source needs at least that much
       compliance below its own supply.
   * - VDD
     - Supply
     - 1.62 to 1.98 V.
   * - VSS
     - Ground
     - Down-bonded.

The IBIAS voltages are the ``ibias_v`` figures of the tran testbench in
``signoff run signoff/cicada.toml`` on the extracted core (0.77 V at ff_cold
and 0.80 V at ss_hot).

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

The figures of this section are taken on the core extracted from its layout
(capacitance only), with the mode driver and the HG buffer from their
schematics. signoff labels them "met on the schematic" because the mode
driver is not drawn. The bench of each figure is named in its row:

- ac, noise and sparam: the testbenches of ``signoff run signoff/cicada.toml``
  (the low-gain gain is gain_hg_db less gain_step_db of the ac testbench)
- sweep and noise_sweep: ``signoff run datasheet/cicada_datasheet.toml``
  (make datasheet)
- model: the model bench of ``signoff run signoff/cicada.toml``
- transient and two-tone transient: ``make linearity``.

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
     - 18.48
     - 18.65
     - 18.91
     - 18.21
     - at least 15
   * - NF, dB (noise)
     - 2.06
     - 2.72
     - 1.89
     - 1.58
     - at most 4.5
   * - S11, dB (ac)
     - -23.70
     - -19.89
     - -21.45
     - -20.05
     - at most -8
   * - mu (sparam)
     - 1.19
     - 1.14
     - 1.15
     - 1.26
     - above 1
   * - Input P1dB, dBm (transient)
     - -6.43
     - -7.03
     - -6.12
     - -6.70
     -
   * - Input IP3, dBm (model)
     - -0.46
     - -0.46
     - -1.24
     - -0.69
     - at least -10 (stretch)
   * - Input IP3, dBm (two-tone transient)
     - -0.76
     - -0.74
     - -1.73
     - -0.94
     -
   * - Supply power, mW (sweep)
     - 6.32
     - 5.17
     - 4.81
     - 7.95
     - at most 8 at tt

The supply power is taken at the operating point and includes the reference
current. The transient testbench (tran) gives the same figures within
0.01 mW, 6.32 mW at tt. The NF at tt meets the stretch limit of 3.0 dB.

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
     - 6.75
     - 6.94
     - 7.17
     - 6.43
     -
   * - Gain step, dB (ac)
     - 11.73
     - 11.71
     - 11.74
     - 11.78
     - 10 to 14
   * - NF, dB (noise_sweep)
     - 7.69
     - 8.88
     - 7.22
     - 6.67
     -
   * - S11, dB (ac)
     - -18.74
     - -22.07
     - -21.08
     - -15.01
     - at most -8
   * - mu (sparam)
     - 1.20
     - 1.15
     - 1.16
     - 1.28
     - above 1
   * - Input P1dB, dBm (model)
     - -11.15
     - -10.89
     - -11.80
     - -11.36
     - at least -22
   * - Input P1dB, dBm (transient)
     - -0.03
     - -1.55
     - -1.32
     - -2.21
     -
   * - Input IP3, dBm (model)
     - -1.51
     - -1.26
     - -2.17
     - -1.73
     -
   * - Supply power, mW (sweep)
     - 6.33
     - 5.18
     - 4.82
     - 7.96
     -

The model's low-gain P1dB in the table above comes from the cubic of the last
extracted run, which was fitted below 0.15 dB of compression and lies 9 to
11 dB below the transient one. The model now fits the low-gain cubic through
its 1 dB point (doc/linearity.rst, section 3). On the schematic core it lies
within 0.3 dB of the transient at every corner, and the extracted figures of
this row are taken again with the next whole run.

The low-gain NF is that of the macro with the mixer's devices as its load,
taken with the same noiseless source and 4kT0Rs as the high-gain figure. The
mixer's own input noise is not included in either mode.

4.3 Frequency response
----------------------

The gain and S11 were swept from 1.5 to 3.5 GHz in steps of 10 MHz (bench
sweep), and the NF from 2.0 to 2.9 GHz (bench noise_sweep). The table below
gives the band edges at tt.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure at tt
     - High gain
     - Low gain
   * - Gain peak
     - 18.63 dB at 2.33 GHz
     - 6.79 dB at 2.38 GHz
   * - Gain within 3 dB of its peak
     - 1.74 to 2.85 GHz
     - 1.79 to 2.87 GHz
   * - S11 below -10 dB
     - 2.21 to 2.67 GHz
     - 2.25 to 2.69 GHz
   * - Least NF from 2.0 to 2.9 GHz
     - 1.96 dB
     - 7.53 dB

Over the four corners the high-gain gain stays within 3 dB of its peak from
1.78 to 2.80 GHz and S11 stays below -10 dB from 2.23 to 2.64 GHz in high gain
and from 2.29 to 2.66 GHz in low gain.

.. figure:: plots/datasheet_gain_s11.png

   Gain and S11 against frequency in both modes, extracted core, bench sweep
   of ``signoff run datasheet/cicada_datasheet.toml``. The band from 2.40 to
   2.48 GHz is shaded.

.. figure:: plots/datasheet_nf.png

   NF at 50 ohm against frequency in both modes, extracted core, bench
   noise_sweep of ``signoff run datasheet/cicada_datasheet.toml``.

4.4 Noise parameters
--------------------

The noise parameters below are fitted by the model bench to ``.noise`` runs
of the extracted core at 2.44 GHz, at 13 source impedances (a ring of 12
about the board's image of 50 ohm, and that image). They are referred to the
RFIN pin with the 150 fF pad included, where the board presents its image of
the 50 ohm source, 33.5 + j106.2 ohm (model/board.py, from the parts in
benches/fixtures.spice). Gamma_opt is referred to 50 ohm. Every figure comes
from the model bench of ``signoff run signoff/cicada.toml``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Fmin, dB
     - 1.32
     - 1.85
     - 1.21
     - 0.95
   * - Rn, ohm
     - 57.5
     - 88.5
     - 52.0
     - 38.4
   * - Gamma_opt, magnitude
     - 0.832
     - 0.840
     - 0.834
     - 0.822
   * - Gamma_opt, angle
     - 50.4 deg
     - 50.9 deg
     - 51.0 deg
     - 49.8 deg
   * - Residual of the fit, rms
     - 0.0004 dB
     - 0.0006 dB
     - 0.0004 dB
     - 0.0003 dB
   * - NF at 50 ohm, fit carried through the board
     - 2.061
     - 2.718
     - 1.888
     - 1.584
   * - NF at 50 ohm, noise testbench
     - 2.061
     - 2.718
     - 1.888
     - 1.584

The kit's models have rgatemod = 0, so no simulation holds the gate
resistance of M1. The model estimates it from the drawn fingers (140 fingers
of 2 um by 0.15 um, each contacted at both ends, 48.2 ohm/sq poly and 152 ohm
contacts from the kit's Magic rules) as 0.93 ohm at nominal sheet resistance,
and adds it as a series noise voltage at the gate. Only the rows below carry
it.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (model)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gate-resistance term at 50 ohm, dB
     - 0.046
     - 0.047
     - 0.040
     - 0.043
   * - NF at 50 ohm with the gate resistance, dB
     - 2.11
     - 2.76
     - 1.93
     - 1.63

.. figure:: plots/datasheet_nf_smith.png

   NF contours against source impedance at the RFIN pin, with Gamma_opt, the
   points of the fit and the board image of 50 ohm, from the model fit to the
   extracted core (model.json of the model bench at tt).

4.5 Receiver noise
------------------

The mixer that follows is given by its input noise, 2.68 nV/sqrt(Hz) and
1 pA/sqrt(Hz), not correlated (10 dB NF from 50 ohm), with the input
admittance of its gate. Its noise factor is taken at the output impedance of
the LNA and board, and the LNA's gain is the available gain into it. The
figures below come from the model bench, high gain. The direct figure is a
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
     - 9.07
     - 8.60
     - 9.01
     - 9.54
   * - Receiver NF, Friis, dB
     - 3.184
     - 3.665
     - 2.958
     - 2.882
   * - Receiver NF, direct .noise, dB
     - 3.184
     - 3.665
     - 2.958
     - 2.882
   * - Receiver NF with the gate resistance, dB (limit 4.5)
     - 3.22
     - 3.70
     - 2.99
     - 2.91

4.6 Compression
---------------

The compression curves below are the single-tone transient runs of ``make
linearity`` at tt. The P1dB and IIP3 figures at every corner are in sections
4.1 and 4.2 and in doc/linearity.rst.

.. figure:: plots/datasheet_compression.png

   Gain against available input power in both modes, extracted core,
   transient runs of ``make linearity`` at tt.

4.7 Wake-up
-----------

With WU and HG high, M1 runs from the wake-up mirror and the tank is loaded
by the fixed spoiler bar alone. The figures of this section are taken at
2.44 GHz on the schematic core, because the drawn core does not yet hold the
wake-up mirror and its switch. The board match was set on the extracted
core, so S11 reads near -6 dB in every mode on the schematic core. The
mirror fingers and the spoiler are first values, and the figures will move
when they are set.

The table below comes from the datasheet rows wake_gain, wake_nf, wake_s11,
wake_mu, wake_power and wake_m1, which run the benches ac, noise_sweep,
sparam and sweep again with ``wu_level = 1``. It was written by ``python3
doc/plot_datasheet.py wake_table`` from ``signoff sim
datasheet/cicada_datasheet.toml BENCH --schematic --at wu_level=1`` at the
four corners, and ``make datasheet`` writes it again from the whole run.

.. wake-up table, written by plot_datasheet.py wake_table

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (schematic)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain, dB
     - 17.22
     - 16.12
     - 17.69
     - 18.46
   * - NF, dB
     - 4.42
     - 6.42
     - 4.20
     - 2.94
   * - S11, dB
     - -5.80
     - -5.21
     - -5.85
     - -6.31
   * - mu
     - 1.086
     - 1.074
     - 1.074
     - 1.105
   * - Supply power, mW
     - 1.10
     - 0.91
     - 0.87
     - 1.36
   * - M1 current, mA
     - 0.510
     - 0.459
     - 0.438
     - 0.588

.. end of the wake-up table

The power and the M1 current are taken at the operating point, with the
reference current included in the power. With the first-value mirror M1
carries 0.44 to 0.59 mA against the planned 0.40 mA, and the power at tt is
1.10 mW.

The noise parameters below are fitted by the model bench in wake-up, from a
ring of 12 source impedances about the board's image of 50 ohm at a
reflection radius of 0.8, wider than the 0.6 of the full-bias fit because
Gamma_opt lies further out. Reach is the distance of Gamma_opt from the
ring's centre as a share of that radius. Every figure comes from ``signoff
sim signoff/cicada.toml model --schematic`` at the four corners (model of
the schematic core).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (model)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Fmin, dB
     - 2.88
     - 4.38
     - 2.73
     - 1.81
   * - Rn, ohm
     - 248
     - 506
     - 236
     - 126
   * - Gamma_opt
     - 0.899 at 38.9 deg
     - 0.913 at 38.8 deg
     - 0.903 at 39.2 deg
     - 0.883 at 39.1 deg
   * - Reach of Gamma_opt in the ring
     - 0.64
     - 0.71
     - 0.65
     - 0.57
   * - NF at 50 ohm, fit carried through the board, dB
     - 4.42
     - 6.42
     - 4.20
     - 2.94
   * - NF at 50 ohm, noise testbench, dB
     - 4.42
     - 6.42
     - 4.20
     - 2.94
   * - Gain, model chain against the ac testbench, dB
     - 17.22, 0.00
     - 16.12, 0.00
     - 17.69, 0.00
     - 18.46, 0.00
   * - LNA available gain into the mixer, dB
     - 5.28
     - 3.08
     - 4.76
     - 7.41
   * - Receiver NF with the mixer and the gate resistance, dB
     - 5.52
     - 7.35
     - 5.26
     - 4.07

Rn rises about fourfold against full bias, so the NF grows fast with any
distance of the source from Gamma_opt. The available gain into the mixer
falls to 3 to 7 dB, and the mixer then adds 0.9 to 1.1 dB to the receiver NF.

.. figure:: plots/datasheet_nf_smith_wake.png

   NF contours against source impedance at the RFIN pin in wake-up, from the
   model fit of the schematic core (model.json of ``signoff sim
   signoff/cicada.toml model --schematic`` at tt).

The gain expands before it compresses in wake-up, because the tone raises
M1's mean current at this bias. The single-tone and two-tone runs below are
the linearity benches compression_wu and iip3_wu, run by ``signoff sim
linearity/cicada_linearity.toml BENCH --schematic`` at the four corners
(transient, schematic core). P1dB is read where the gain falls 1 dB below
that of the lowest level, after the expansion.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (transient)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Greatest gain expansion, dB, at -10 dBm
     - 3.29
     - 4.20
     - 3.88
     - 2.18
   * - Input P1dB, dBm
     - +0.57
     - +1.13
     - -0.57
     - -0.36
   * - Input IP3, dBm (-45 to -35 dBm a tone)
     - -14.07
     - -16.09
     - -15.39
     - -11.22

The IM3 slope between the two-tone levels is 2.10 to 2.99, below 3 at
ss_hot, so the wake-up IIP3 is a figure at these levels rather than a
third-order intercept (doc/linearity.rst).

4.8 Mode change
---------------

WU passes through a standard-cell buffer in the chip and drives the mirror
switch (wake) and the spoiler switch (spoil) through the mode driver. The
change was simulated with HG high and no tone (bench wake_change, ``signoff
sim datasheet/cicada_datasheet.toml wake_change --schematic`` at tt,
transient, schematic core). A state has settled once M1's current stays
within 2 % of its mean over the last 0.2 us before the next edge. Times run
from the WU edge at the buffer's input.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - WU rises
     - WU falls
   * - M1 current before and after
     - 3.41 to 0.51 mA
     - 0.51 to 3.41 mA
   * - M1 current halfway between its levels
     - 13.9 ns
     - 36.4 ns
   * - M1 current settled within 2 %
     - 146 ns
     - 137 ns
   * - Spoiler switch crosses half the supply
     - 0.29 ns
     - 0.30 ns
   * - M1 current when the spoiler switch changes
     - 3.41 mA
     - 0.51 mA

The spoiler switch changes within a nanosecond of WU, together with the
mirror switch, while M1's gate settles through the isolation resistor. On
entry the spoiler is raised while M1 still carries its full current, and on
exit it is put back in while M1 is still at its wake-up current. The mode
driver does not yet order the two switches.

.. figure:: plots/datasheet_wake_change.png

   M1 current and the WU, wake and spoil levels at each edge of WU, schematic
   core, bench wake_change at tt.

5. Off-chip match and passives
==============================

The match is a pi section on the board, set once on the extracted core at tt
and used for every corner and mode (doc/match.rst). The parts below complete
the macro.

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
     - 10 um x 10 um
     -
     - cicada_lna
   * - Q-spoiler, two res_high_po bars
     - 150 ohm
     -
     - cicada_lna

The coils are lumped models with a series resistance fixed at 2.44 GHz,
because Magic extracts no inductance.

6. Layout
=========

The core is drawn in Magic and measures 172.86 um by 297.50 um, 51,426 um2 by
LVS (``signoff run signoff/cicada_core.toml``), which also passes DRC and
extraction. The coils, the mode driver and the routes to the pad and to the
mixer are not part of the drawn core.

.. figure:: plots/cicada_core.png

   The drawn core, from build/layout/cicada_core.gds by ``make plots``.

7. Behaviour at the edges
=========================

Each case below is one bench of ``signoff run datasheet/cicada_datasheet.toml``
at tt, on the extracted core.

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
     - 3.41 mA
     - 4.9 nA
   * - IBIAS pin voltage
     - 0.79 V
     - 0 V
   * - Gain, high gain
     - 18.48 dB
     - -23.84 dB
   * - Gain, low gain
     - 6.75 dB
     - -23.58 dB
   * - S11 at 2.44 GHz, high gain
     - -40.7 dB
     - -2.8 dB

The input is then mismatched and the signal reaches the mixer only through
the off devices' capacitance. The return to operation after the current is
restored was not simulated.

7.2 HG at mid-rail
------------------

HG was driven straight from a source at 0, 0.9 and 1.8 V (bench hg_mid), and
a copy of the mode driver on a supply of its own gives the driver's
through-current.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - HG 0 V
     - HG 0.9 V
     - HG 1.8 V
   * - Gain
     - 6.75 dB
     - 18.47 dB
     - 18.48 dB
   * - Supply current from VDD
     - 3.42 mA
     - 3.67 mA
     - 3.41 mA
   * - Mode driver through-current
     - 3.4 nA
     - 0.27 mA
     - 3.7 nA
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
     - 1.80 V
     - 0.61 V
   * - Gain at 0 dBm
     - 15.02 dB
     - 5.68 dB
   * - Supply power at 0 dBm
     - 21.5 mW
     - 32.4 mW
   * - Gain at -40 dBm after recovery
     - 18.47 dB
     - 6.74 dB
   * - Recovery to within 0.1 dB
     - 31.6 ns
     - 26.7 ns

The supply current rises with the tone because M1 rectifies it. In high gain
the fundamental alone swings the mixer gate from about -1.2 to 2.4 V around
its 0.6 V bias, beyond the 1.8 V rating of its nfet_01v8. The mixer must tolerate that swing or the
chip must select low gain before such a signal arrives.

7.4 Supply edges
----------------

The table below repeats the main figures at 1.62 and 1.98 V with tt devices
at 27 C (benches ac, noise_sweep and sweep of ``signoff run
datasheet/cicada_datasheet.toml``, rows with ``at = {vdd = [1.62, 1.98]}``). The 1.80 V column is the tt column
of section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Gain, high gain
     - 18.10 dB
     - 18.48 dB
     - 18.80 dB
   * - Gain, low gain
     - 6.40 dB
     - 6.75 dB
     - 7.05 dB
   * - Gain step
     - 11.71 dB
     - 11.73 dB
     - 11.75 dB
   * - S11, high gain
     - -21.83 dB
     - -23.70 dB
     - -24.23 dB
   * - S11, low gain
     - -19.94 dB
     - -18.74 dB
     - -17.61 dB
   * - NF, high gain
     - 2.17 dB
     - 2.06 dB
     - 1.97 dB
   * - Supply power, high gain
     - 5.18 mW
     - 6.32 mW
     - 7.57 mW

7.5 WU at mid-rail
------------------

WU was driven straight from a source at 0, 0.9 and 1.8 V with HG high
(bench wu_mid, operating point and ac at 2.44 GHz, ``signoff sim
datasheet/cicada_datasheet.toml wu_mid --schematic`` at tt, schematic core).
A copy of the mode driver on a supply of its own, with HG high, gives the
through-current of its WU inverters.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - WU 0 V
     - WU 0.9 V
     - WU 1.8 V
   * - Gain
     - 20.75 dB
     - 17.22 dB
     - 17.22 dB
   * - Supply current from VDD
     - 3.41 mA
     - 0.53 mA
     - 0.51 mA
   * - M1 current
     - 3.41 mA
     - 0.51 mA
     - 0.51 mA
   * - Mode driver through-current
     - 4.9 nA
     - 21 uA
     - 4.1 nA
   * - wake and spoil
     - 0 V
     - 1.80 V
     - 1.80 V

At 0.9 V the macro is in wake-up but only about 20 mV above the driver's
switching levels. wake crosses half the supply at WU = 0.877 V and spoil at
0.879 V, and the driver draws at most 94 uA near those levels. WU must
therefore be driven to the rails, as it is by the chip's sky130_fd_sc_hd
buffer.

8. Runs
=======

The runs behind this datasheet are listed below. Mismatch is not repeated
here, and its figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - Run
     - Figures
   * - ``signoff run datasheet/cicada_datasheet.toml``, extracted core, four
       corners, supply edges at tt
     - Cells marked (sweep) and (noise_sweep), section 4.3 and 7, and the
       plots of gain, S11 and NF against frequency, drawn by ``python3
       doc/plot_datasheet.py``.
   * - ``signoff run signoff/cicada.toml``, extracted core
     - Cells marked (ac), (noise) and (sparam), and the IBIAS pin voltages
       in section 2.
   * - ``signoff run signoff/cicada_core.toml``
     - Area in section 6.
   * - Model bench of ``signoff run signoff/cicada.toml``, extracted core
     - Cells marked (model), sections 4.4 and 4.5, and the NF contours.
   * - ``make linearity`` (``signoff run -j 1
       linearity/cicada_linearity.toml``), extracted core
     - Cells marked (transient) and (two-tone transient), and the
       compression curves (doc/linearity.rst).
   * - ``signoff sim datasheet/cicada_datasheet.toml BENCH --schematic``,
       benches ac, noise_sweep, sparam and sweep with ``--at wu_level=1``,
       and wake_change and wu_mid, schematic core
     - The wake-up table of section 4.7, section 4.8 and 7.5, and the plot
       of the mode change.
   * - ``signoff sim signoff/cicada.toml model --schematic``, four corners,
       model of the schematic core
     - The wake-up noise parameters and receiver NF of section 4.7 and
       their NF contours.
   * - ``signoff sim linearity/cicada_linearity.toml BENCH --schematic``,
       benches compression_wu and iip3_wu, four corners, schematic core
     - The wake-up compression and IIP3 of section 4.7.
