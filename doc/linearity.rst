=====================================
cicada-rx linearity
=====================================

1. Method
=========

Linearity is measured in ngspice transient on the whole macro, with the core
extracted from its layout and the mode driver from its schematic, at the four
sign-off corners. The source is 50 ohm behind the board match of
benches/fixtures.spice, and the output is the mixer gate, so every figure uses
the gain of the specification (twice the mixer-gate voltage over the source
EMF). Input levels are the power available from the source. Each level is
held for whole carrier cycles and starts at a zero crossing of the carrier,
and the first cycles of each level are left out of its measure.

The record is ``make linearity``, which runs ``signoff run -j 1
linearity/cicada_linearity.toml``. Its benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Bench
     - Deck
     - Run
   * - compression_hg
     - linearity/compression_hg.sp
     - One tone at 2.44 GHz, high gain, -40 to 0 dBm in 2 dB steps of 18
       cycles, the last 12 measured. P1dB is read where the gain first falls
       1 dB below that of the lowest level.
   * - compression_lg
     - linearity/compression_lg.sp
     - The same in low gain, from -34 to +6 dBm.
   * - iip3
     - linearity/iip3.sp
     - Two tones at 2.44 GHz -/+ 25.4 MHz, high gain, -35, -30 and -25 dBm
       in each tone. Each level is measured over 96 carrier cycles, which
       hold whole cycles of both tones and both third-order products. IIP3
       is the mean over the levels of Pin + (Pout - PIM3)/2, with the larger
       product taken.
   * - model
     - benches/model/cubic.sp
     - The model's cubic term (section 3) in both modes.

Each compression run leaves compression.csv (columns pin_dbm and gain_db, one
row per level) in its folder, build/signoff/cicada_linearity/spec/BENCH/CORNER.
The whole record took 11.6 minutes on one core.

2. Results
==========

The table below comes from one ``signoff run -j 1
linearity/cicada_linearity.toml`` on the extracted core, which ended SIGNOFF
PASS. The difference is the model figure less the transient one.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (limit)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - IIP3 high gain, transient, dBm
     - -0.76
     - -0.74
     - -1.73
     - -0.94
   * - IIP3 high gain, model, dBm (at least -10, stretch)
     - -0.46
     - -0.46
     - -1.24
     - -0.69
   * - Difference, dB
     - +0.30
     - +0.28
     - +0.49
     - +0.25
   * - P1dB low gain, transient, dBm
     - -0.03
     - -1.55
     - -1.32
     - -2.21
   * - P1dB low gain, model, dBm (at least -22)
     - -11.15
     - -10.89
     - -11.80
     - -11.36
   * - Difference, dB
     - -11.12
     - -9.35
     - -10.48
     - -9.15
   * - P1dB high gain, transient, dBm
     - -6.43
     - -7.03
     - -6.12
     - -6.70
   * - IM3 slope between levels, least to greatest
     - 2.89 to 3.19
     - 2.87 to 3.14
     - 2.80 to 3.07
     - 2.87 to 3.30
   * - Small-signal gain at the lowest level, high and low gain, dB
     - 18.46, 6.73
     - 18.63, 6.92
     - 18.89, 7.15
     - 18.19, 6.42

Every limit is met at every corner, by 8.3 dB or more for the high-gain IIP3
and by 10.2 dB or more for the low-gain P1dB. The IM3 slope stays within 2.5
to 3.5 (rows im3_slope_low and im3_slope_high), so the levels lie in the
third-order region. The slope falls towards the top level, where higher-order
terms begin to add.

The model's high-gain IIP3 lies within 0.5 dB of the two-tone transient at
every corner. Its low-gain P1dB is 9 to 11 dB below the transient one, so it
is conservative. At tt the low-gain transient gain falls by 0.55 dB up to
-12 dBm, close to the cubic, then stays within 0.1 dB of that level to -2 dBm
before it falls through 1 dB near 0 dBm. The other corners flatten less and
reach 1 dB between -2.2 and -1.3 dBm. A cubic cannot follow the flat stretch
and reaches 1 dB near -11 dBm.

3. Model term
=============

The model holds one cubic ``y = a1 x + a3 x^3`` a mode, from the EMF to twice
the mixer-gate voltage. benches/model/cubic.sp steps one tone through -32,
-28, -24 and -20 dBm (18 cycles each, the last 12 measured), where the gain
falls by 0.15 dB or less in both modes at every corner. model/linearity.py
fits the one-tone gain ``a1 + (3/4) a3 A^2`` to these levels and gives
``A_IIP3^2 = 4/3 |a1/a3|`` and ``A_1dB^2 = 0.145 |a1/a3|`` at the EMF,
referred to the power available from 50 ohm. A fit in which a3 has the sign of a1 has no
compression point, and the model then exits with an error and prints no
figure. The run takes about 25 s a corner for both modes.

The same deck sweeps the reference current from 50 to 200 uA and reads M1's
current against its own gate-source voltage, with the gate driven in place
through the isolation resistor. The ratio a3/a1 of that DC sweep at the
100 uA bias is listed below (model bench, same run as section 2).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - M1 gm at the bias, mS
     - 41.2
     - 34.0
     - 37.9
     - 52.3
   * - M1 a3/a1 at the bias, 1/V^2
     - +1.23
     - +0.91
     - +2.48
     - -0.03

M1 sits near the zero crossing of its gm3, and its DC cubic expands at tt,
ss_hot and ss_cold, so it has no compression point there. At ff_cold it
compresses, but so weakly that its intercept lies at 6.5 V of gate-source
amplitude. M1's DC cubic is therefore not used for any figure. The
compression that the transient runs see comes from the rest of the chain,
which a DC sweep of M1 does not hold. The low-gain intercept from the
one-tone fit is 0.8 to 1.1 dB below the high-gain one with 12 dB less swing
at RFOUT, so at these levels the cubic is set on the input side and not by
the output swing.

4. Runs not made
================

The record covers the four sign-off corners with the extracted core only.
The schematic core, the crossing corners and mismatch samples were not run
for linearity. Low-gain IIP3 and high-gain P1dB have no limit in the
specification. They are printed for the record (model bench and
compression_hg) and judged by no row.
