=====================================
cicada-rx linearity
=====================================

1. Method
=========

Linearity is measured in ngspice transient on the whole macro, with the core
extracted from its layout and the mode driver from its schematic, at the four
sign-off corners. The drawn core holds the wake-up mirror and its switch. The
source is 50 ohm behind the board match of benches/fixtures.spice, and the
output is the mixer gate, so every figure uses the gain of the specification
(twice the mixer-gate voltage over the source EMF). Input levels are the power available from the source. Each level is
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
The whole record takes about 30 minutes on one core.

The model's figures are then held against the transient ones by

::

   python3 -m linearity.record compare build/signoff/cicada_linearity/spec/values.csv

which prints the model less the transient at every corner and exits non-zero
when the low-gain P1dB differs by more than 1.5 dB or the high-gain IIP3 by
more than 0.5 dB at any corner.

2. Results
==========

The tables below come from one ``make linearity`` on the final circuit, with
the core extracted from its layout. Its ``signoff run -j 1
linearity/cicada_linearity.toml`` took 29.7 minutes on one core and ended
SIGNOFF FAIL on row im3_slope_high, so make stopped before the compare step.
The differences below were then printed by ``python3 -m linearity.record
compare build/signoff/cicada_linearity/spec/values.csv`` on the same values,
which exited zero. The difference is the model figure less the transient one.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (limit)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - P1dB low gain, transient, dBm (at least -22)
     - -0.01
     - -1.72
     - -1.38
     - -0.98
   * - P1dB low gain, model, dBm (at least -22)
     - -0.26
     - -1.88
     - -1.42
     - -1.61
   * - Difference, dB (within 1.5)
     - -0.25
     - -0.16
     - -0.04
     - -0.63
   * - Worst distance of the fitted cubic from the levels, dB
     - 0.49
     - 0.35
     - 0.38
     - 0.60
   * - IIP3 high gain, transient, dBm (at least -10, stretch)
     - +1.08
     - +0.42
     - -0.08
     - +1.82
   * - IIP3 high gain, model, dBm (at least -10, stretch)
     - +1.11
     - +0.63
     - +0.15
     - +1.84
   * - Difference, dB (within 0.5)
     - +0.03
     - +0.22
     - +0.23
     - +0.03
   * - IM3 slope between levels, high gain, least to greatest (2.5 to 3.5)
     - 3.22 to 3.50
     - 2.95 to 3.19
     - 3.03 to 3.52
     - 3.22 to 3.92
   * - P1dB high gain, transient, dBm
     - -5.74
     - -6.85
     - -5.83
     - -5.29
   * - Small-signal gain at the lowest level, high and low gain, dB
     - 18.50, 6.75
     - 18.85, 7.17
     - 19.26, 7.54
     - 18.15, 6.29

Every limit on P1dB and IIP3 is met at every corner, by 9.9 dB or more for
the high-gain IIP3 and by 20.1 dB or more for the low-gain P1dB. The model's
low-gain P1dB lies within 0.63 dB of the transient at every corner, inside
the 1.5 dB of the compare step, and its high-gain IIP3 within 0.23 dB, inside
0.5 dB.

Row im3_slope_high is missed at ss_cold (3.52) and ff_cold (3.92), and met
at tt by 0.003. The slope rises between the two upper levels, where the
fifth-order term adds to the products at -25 dBm a tone. The two-tone IIP3
at those corners is therefore set partly by that term, while the model's
intercept holds the third-order term alone. The two still agree within
0.23 dB, so the miss does not move the model's figure outside its tolerance.
A run with the levels 5 dB lower spread the slopes further (doc/failures.rst
section 16), so the row stays open in signoff/pending.

In low gain the transient gain falls by 0.51 to 0.65 dB up to -12 to -8 dBm
at tt, ss_hot and ss_cold, rises again by 0.04 to 0.13 dB up to -6 or
-4 dBm, and then falls through 1 dB between -1.7 and 0 dBm. At ff_cold it
falls without rising, by 0.90 dB at -4 dBm, and reaches 1 dB at -0.98 dBm.
The cubic fitted through these levels (section 3) stays within 0.35 to
0.60 dB of them, the largest distance at ff_cold, where the model's P1dB is
also furthest from the transient.

2.1 Wake-up
-----------

The table below comes from the wake-up benches of the same run (WU and HG
high, transient, extracted core). P1dB is read where the gain falls 1 dB
below that of the lowest level, after the expansion.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (transient)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Small-signal gain at the lowest level, dB
     - 20.05
     - 16.57
     - 18.43
     - 21.89
   * - Greatest gain expansion, dB
     - 2.55
     - 4.29
     - 4.06
     - 1.62
   * - Level of the greatest expansion, dBm
     - -16
     - -14
     - -14
     - -16
   * - P1dB wake-up, dBm
     - -4.57
     - +0.95
     - -1.17
     - -8.02
   * - IIP3 wake-up, dBm (-45 to -35 dBm a tone)
     - -15.47
     - -18.35
     - -17.16
     - -13.64
   * - IM3 slope between levels, least to greatest
     - 2.26 to 2.83
     - 1.70 to 2.61
     - 2.78 to 2.93
     - 2.80 to 2.92

In wake-up M1 runs in moderate inversion near the zero of its gm3. The gain
rises by 1.6 to 4.3 dB up to -16 to -14 dBm as the tone raises M1's mean
current, and then falls through 1 dB below its small-signal value between
-8.02 and +0.95 dBm. The IM3 slope lies below 3 at every corner and down to
1.70 at ss_hot, so the wake-up IIP3 is a figure at the levels of iip3_wu and
not a third-order intercept (doc/failures.rst section 17). The wake-up rows
are printed for the record and judged by no limit.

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
off their plan stop the model with an error, and it prints no figure. In
``make linearity`` the model bench takes about six minutes for the four
corners on one core.

The same deck sweeps the reference current from 50 to 200 uA and reads M1's
current against its own gate-source voltage, with the gate driven in place
through the isolation resistor. The ratio a3/a1 of that DC sweep at the
100 uA bias is listed below (model bench of the run of section 2, extracted
core).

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
one-tone fit (iip3_lg_dbm, -2.03 to -1.18 dBm) is 1.8 to 3.1 dB below the
high-gain one with 12 dB less swing at RFOUT, so at these levels the cubic is
set on the input side and not by the output swing.

4. Runs not made
================

The record of section 2 covers the four sign-off corners on the extracted
core. The crossing corners and the mismatch samples have not been run for
linearity. Low-gain IIP3 and high-gain P1dB have no limit in the
specification. They are printed for the record (model bench and
compression_hg) and judged by no row.
