=====================================
cicada-rx off-chip match
=====================================

1. Match after extraction
=========================

The source sees the macro through an off-chip network: a shunt capacitor on
the antenna side, the gate coil and the 150 fF pad at RFIN. The network was
retuned once, on the extracted core at the typical corner, and every
testbench, corner, mode and mismatch sample uses the one set of values in
benches/fixtures.spice.

Extraction added about 60 fF from gate to vss, 33 fF from RFIN to vss and
42 fF from gate to source (build/signoff/cicada_core/netlists after
``signoff run signoff/cicada_core.toml``). These shunt the input, and the
resistance seen at the source through the gate coil alone fell to 28 ohm.
The same exploratory deck on the schematic without wire loads gave 39 ohm.
No gate coil value then gave a match. With the shunt capacitor the board is a
pi section that transforms the 50 ohm source down to the macro, and the
noise optimum, which also moved below 50 ohm, moves with it.

The values that changed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 54

   * - Part
     - Before
     - After
     - Reason
   * - Gate coil, Q 30
     - 9.0 nH
     - 8.5 nH
     - Centres the input resonance with the shunt capacitor in place.
   * - Shunt capacitor on the antenna side, Q 50
     - none
     - 1.1 pF
     - Raises the resistance seen at the source to 50 ohm.

The source coil (1.3 nH, Q 10), the tank (7 nH, Q 8, with the 10 um x 10 um
MIM trim) and the 150 ohm Q-spoiler were swept as well and kept.

2. Runs
=======

Every figure below is from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Run
     - Result
   * - ``signoff sim signoff/cicada.toml ac`` and ``noise`` at tt, ss_hot and
       ff_cold with the schematic's match (9.0 nH, no shunt capacitor)
     - S11 -6.35 dB at tt, -5.93 dB at ss_hot and -6.98 dB at ff_cold (high
       gain), so the row s11_hg fails everywhere. Gain 17.5, 17.5 and
       17.4 dB, NF 2.35, 3.19 and 1.73 dB, mu 1.19, 1.14 and 1.26.
   * - ``signoff sim signoff/cicada.toml ac --corner tt --samples 0 --at
       gate_coil=5.5n,...,9.5n``
     - Best S11 -10.95 dB at 7.0 nH, resistance at the source 28 to 29 ohm
       for every value.
   * - The same with a source coil of 1.3 to 2.2 nH (a parameter added for
       the sweep and not kept)
     - Best S11 -12.25 dB (7.5 nH with 2.1 nH), at a gain of 16.4 dB.
   * - ``signoff sim signoff/cicada.toml ac --corner tt --samples 0 --at
       board_cap=0.8p,1p,1.2p --at gate_coil=8n,8.5n,9n,9.5n`` and the
       ``noise`` bench at 8.3 and 8.6 nH
     - S11 -22.2 dB at 1.0 to 1.2 pF and 8.5 nH, NF 2.0 dB. 1.1 pF and
       8.5 nH were chosen.
   * - ``signoff run signoff/cicada.toml``
     - The whole table in the README, with the chosen values.
