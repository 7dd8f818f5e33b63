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
   * - compression_wu
     - linearity/compression_wu.sp
     - The same in wake-up (WU and HG high), from -36 to +6 dBm. The bench
       also prints the greatest rise of the gain above that of the lowest
       level and the level where it peaks.
   * - iip3_wu
     - linearity/iip3_wu.sp
     - Two tones as in iip3, in wake-up, at -45, -40 and -35 dBm in each
       tone.
   * - model
     - benches/model/cubic.sp
     - The model's cubic terms (section 3) in both modes.

The two-tone decks share linearity/two_tone.spice and the single-tone decks
linearity/compression.spice. The wake-up decks set ``wu_level`` after the
fixtures, whose value of 0 they replace.

Each compression run leaves compression.csv (columns pin_dbm and gain_db, one
row per level) in its folder, build/signoff/cicada_linearity/spec/BENCH/CORNER.
The whole record took 11.6 minutes on one core before the wake-up benches
were added.

The model's figures are then held against the transient ones by

::

   python3 -m linearity.record compare build/signoff/cicada_linearity/spec/values.csv

which prints the model less the transient at every corner and exits non-zero
when the low-gain P1dB differs by more than 1.5 dB or the high-gain IIP3 by
more than 0.5 dB at any corner.

2. Results
==========

The table below comes from one ``signoff run -j 1
linearity/cicada_linearity.toml`` on the extracted core, which ended SIGNOFF
PASS, before the wake-up benches were added and with the low-gain cubic still
fitted below 0.15 dB of compression. The difference is the model figure less
the transient one.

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
every corner. Its low-gain P1dB from the small-signal cubic was 9 to 11 dB
below the transient one. At tt the low-gain transient gain falls by 0.55 dB up
to -12 dBm, close to the cubic, then stays within 0.1 dB of that level to
-2 dBm before it falls through 1 dB near 0 dBm. The other corners flatten less
and reach 1 dB between -2.2 and -1.3 dBm. A cubic fitted below 0.15 dB cannot
follow the flat stretch and reaches 1 dB near -11 dBm, which is why the
low-gain cubic is now fitted through compression (section 3).

2.1 Schematic core with the wake-up mode
----------------------------------------

The drawn core does not yet hold the wake-up mirror and its switch, so the
record with the wake-up benches and the new low-gain fit was run on the
schematic core, one bench at a time, by ``signoff sim
linearity/cicada_linearity.toml BENCH --schematic -j 2`` at the four corners.
The transient and model figures below come from those runs, and the
differences from ``python3 -m linearity.record compare`` on their values.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (schematic core)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - P1dB low gain, transient, dBm
     - -7.46
     - -6.99
     - -7.13
     - -8.43
   * - P1dB low gain, model, dBm (at least -22)
     - -7.18
     - -7.01
     - -7.10
     - -8.53
   * - Difference, dB (within 1.5)
     - +0.28
     - -0.02
     - +0.03
     - -0.10
   * - Worst distance of the fitted cubic from the levels, dB
     - 0.24
     - 0.23
     - 0.27
     - 0.13
   * - IIP3 high gain, transient, dBm
     - +0.95
     - +0.17
     - +0.10
     - +1.99
   * - IIP3 high gain, model, dBm (at least -10, stretch)
     - +0.84
     - +0.31
     - +0.37
     - +1.49
   * - Difference, dB (within 0.5)
     - -0.11
     - +0.14
     - +0.27
     - -0.51
   * - IM3 slope between levels, high gain, least to greatest
     - 3.14 to 3.21
     - 2.98 to 3.09
     - 2.93 to 3.38
     - 3.22 to 3.56
   * - P1dB high gain, transient, dBm
     - -7.95
     - -8.91
     - -8.22
     - -7.59
   * - P1dB wake-up, transient, dBm
     - +0.57
     - +1.13
     - -0.57
     - -0.36
   * - Greatest gain expansion, wake-up, dB, at -10 dBm
     - 3.29
     - 4.20
     - 3.88
     - 2.18
   * - IIP3 wake-up, transient, dBm
     - -14.07
     - -16.09
     - -15.39
     - -11.22
   * - IM3 slope between levels, wake-up, least to greatest
     - 2.70 to 2.90
     - 2.10 to 2.78
     - 2.89 to 2.93
     - 2.83 to 2.99

The low-gain model P1dB lies within 0.3 dB of the transient at every corner.
The high-gain IIP3 lies within 0.5 dB at three corners and 0.51 dB below the
transient at ff_cold, where the transient's IM3 slope reaches 3.56 between
its two upper levels (row im3_slope_high missed on the schematic core). At
those levels the fifth-order term adds to the products, so the two-tone mean
is set partly by it, while the model's intercept holds the third-order term
alone. The extracted record decides the row (doc/failures.rst).

In wake-up M1 runs in moderate inversion near the zero of its gm3. The gain
rises by 2.2 to 4.2 dB up to -10 dBm as the tone raises M1's mean current,
and then compresses through its small-signal value near 0 dBm. The IM3 slope
departs from 3 at ss_hot, and it fell further (to 1.33) with the tones 5 dB
lower in one trial run at the four corners, so the wake-up IIP3 is a figure at
the levels of iip3_wu and not a third-order intercept. The wake-up rows are
printed for the record and judged by no limit.

3. Model term
=============

The model holds cubics ``y = a1 x + a3 x^3`` from the EMF to twice the
mixer-gate voltage, with ``A_IIP3^2 = 4/3 |a1/a3|`` and ``A_1dB^2 = 0.145
|a1/a3|`` at the EMF, referred to the power available from 50 ohm.
benches/model/cubic.sp steps one tone with a level plan for each mode (18
cycles a level, the last 12 measured).

.. list-table::
   :header-rows: 1
   :widths: 16 28 56

   * - Mode
     - Levels
     - Fit and figures
   * - high gain
     - -32 to -20 dBm in 4 dB steps
     - The one-tone gain ``a1 + (3/4) a3 A^2`` fitted by least squares to
       these small-signal levels. iip3_hg_dbm and p1db_hg_dbm.
   * - low gain
     - -24 to +6 dBm in 2 dB steps
     - a1 is the gain at the lowest level, as in the transient measure, and
       a3 is fitted through the origin to ``g - a1`` at the levels up to the
       first one 1 dB below a1. p1db_lg_dbm, and p1db_lg_fit_error_db, the
       largest distance of the cubic from those levels. iip3_lg_dbm comes
       from the levels up to -20 dBm as in high gain.

The low-gain fit thus reaches into compression, where the flat stretch and
the fall that follow the small-signal region set a3. Levels that never fall
1 dB, a fit in which a3 has the sign of a1, and waves that are cut short or
off their plan stop the model with an error, and it prints no figure. On the
schematic core the whole model bench, wake-up included, took 28 s for the
four corners with two cores.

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

The record of section 2 covers the four sign-off corners with the extracted
core, and section 2.1 the same corners with the schematic core. The
extracted core with the wake-up devices has not been run for linearity yet,
nor have the crossing corners and mismatch samples. Low-gain IIP3 and high-gain P1dB have no limit in the
specification. They are printed for the record (model bench and
compression_hg) and judged by no row.
