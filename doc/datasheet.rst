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
Q-spoiler, and it drives the gate of the chip's mixer directly.

The macro is shown below with its off-chip match.

::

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

In high gain the main quarter and the high half of the cascode carry the
signal current to the tank. In low gain the high half is off and the dump
half steers three quarters of the current to VDD. M1 always sees the same
cascode width, so the input match holds in both modes.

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

The model's low-gain P1dB lies 9 to 11 dB below the transient one, because
its cubic, fitted below 0.15 dB of compression, cannot follow the flat stretch
of the low-gain curve (doc/linearity.rst). The specification's row is held on
the model figure, so it is met with a conservative value.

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
