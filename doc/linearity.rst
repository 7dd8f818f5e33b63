=====================================
cicada-rx linearity
=====================================

1. Method
=========

Linearity is measured in ngspice transient on the whole macro, extracted
from its layout with every on-chip device drawn, at the four sign-off
corners. The drawn core holds the wake-up mirror and its switch. The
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
   * - compression_mg
     - linearity/compression_mg.sp
     - The same in mid gain (HG low, MG high), from -36 to +4 dBm.
   * - iip3_mg
     - linearity/iip3_mg.sp
     - Two tones as in iip3, in mid gain, at the same levels.
   * - model
     - benches/model/cubic.sp
     - The model's cubic terms (section 3) in high and low gain.

The two-tone decks share linearity/two_tone.spice and the single-tone decks
linearity/compression.spice. The wake-up decks set ``wu_level`` after the
fixtures, whose value of 0 they replace.

Each compression run leaves compression.csv (columns pin_dbm and gain_db, one
row per level) in its folder, build/signoff/cicada_linearity/spec/BENCH/CORNER.
The whole record takes about 20 minutes on one core.

The model's figures are then held against the transient ones by

::

   python3 -m linearity.record compare build/signoff/cicada_linearity/spec/values.csv

which prints the model less the transient at every corner and exits non-zero
when the low-gain P1dB differs by more than 1.5 dB or the high-gain IIP3 by
more than 0.5 dB at any corner.

2. Results
==========

The tables below come from ``make linearity`` at commit f0b0198 on the whole
macro extracted from its layout (every on-chip device drawn, the tank trim
10.75 um). Its ``signoff run -j 1 linearity/cicada_linearity.toml`` took
29 min 12 s with the compare step on one core, with other runs beside it,
and ended SIGNOFF PASS, and the compare step ``python3 -m linearity.record
compare build/signoff/cicada_linearity/spec/values.csv`` exited zero. That
configuration takes the kit's HG buffer fixture of the testbench from its
SPICE netlist, so signoff labels the transient rows "on the schematic",
while every device of the macro is extracted. The difference is the model
figure less the transient one.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (limit)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - P1dB low gain, transient, dBm (at least -22)
     - -1.59
     - -4.09
     - -3.28
     - -0.74
   * - P1dB low gain, model, dBm (at least -22)
     - -1.95
     - -4.28
     - -3.41
     - -1.50
   * - Difference, dB (within 1.5)
     - -0.36
     - -0.18
     - -0.13
     - -0.76
   * - Worst distance of the fitted cubic from the levels, dB
     - 0.46
     - 0.31
     - 0.36
     - 0.56
   * - IIP3 high gain, transient, dBm (at least -10, stretch)
     - +1.06
     - +0.24
     - -0.22
     - +2.09
   * - IIP3 high gain, model, dBm (at least -10, stretch)
     - +1.27
     - +0.63
     - +0.23
     - +2.09
   * - Difference, dB (within 0.5)
     - +0.21
     - +0.39
     - +0.44
     - +0.00
   * - IM3 slope between levels, high gain, least to greatest (2.5 to 3.5)
     - 3.18 to 3.25
     - 2.84 to 3.21
     - 3.10 to 3.32
     - 3.27 to 3.50
   * - P1dB high gain, transient, dBm
     - -5.04
     - -6.41
     - -5.56
     - -4.16
   * - Small-signal gain at the lowest level, high and low gain, dB
     - 18.39, 6.71
     - 18.63, 7.05
     - 19.04, 7.42
     - 18.11, 6.32

Every limit on P1dB and IIP3 is met at every corner, by 9.7 dB or more for
the high-gain IIP3 and by 17.9 dB or more for the low-gain P1dB. The model's
low-gain P1dB lies within 0.76 dB of the transient at every corner, inside
the 1.5 dB of the compare step, and its high-gain IIP3 within 0.44 dB, inside
0.5 dB. Against the previous record on the extracted core alone (trim
11.25 um, the rest of the macro simulated from source), the transient
low-gain P1dB moved by 0.04 to 0.24 dB and the high-gain IIP3 by 0.02 to
0.17 dB, and the small-signal gains rose by 0.29 to 0.39 dB with the gain of
the whole macro.

Row im3_slope_high is met at every corner, by 0.005 at ff_cold (3.495). On
the core drawn before the stacked row it missed at ss_cold (3.52) and
ff_cold (3.92), where the product at the lowest level lay within the
solver's error (doc/failures.rst sections 16 and 31). The margin at ff_cold
is thin, so a later change to the output stage should be judged by this row
again. The cubic fitted through the low-gain levels (section 3) stays within
0.31 to 0.56 dB of them, the largest distance at ff_cold, where the model's
P1dB is also furthest from the transient.

2.1 Wake-up
-----------

The table below comes from the wake-up benches of the same run (WU and HG
high, transient, extracted macro). P1dB is read where the gain falls 1 dB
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
     - 19.92
     - 17.54
     - 19.03
     - 21.56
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
   * - P1dB wake-up, dBm
     - -3.95
     - -1.34
     - -2.77
     - -6.95
   * - IIP3 wake-up, dBm (-45 to -35 dBm a tone)
     - -13.77
     - -16.31
     - -14.85
     - -11.17
   * - IM3 slope between levels, least to greatest
     - 2.28 to 2.83
     - 1.56 to 2.53
     - 2.80 to 2.89
     - 2.78 to 2.94

In wake-up M1 runs in moderate inversion near the zero of its gm3. The gain
rises by 1.3 to 3.2 dB up to -16 to -12 dBm as the tone raises M1's mean
current, and then falls through 1 dB below its small-signal value between
-6.95 and -1.34 dBm. The IM3 slope lies below 3 at every corner and down to
1.56 at ss_hot, so the wake-up IIP3 is a figure at the levels of iip3_wu and
not a third-order intercept (doc/failures.rst section 17). The wake-up rows
are printed for the record and judged by no limit.

2.2 Mid gain and the macro with MG
----------------------------------

The record was run again on the macro with MG, its mid-gain bar and the
9.4 um trim, extracted as in section 1, as ``signoff run -j 5
linearity/cicada_linearity.toml --out /tmp/lin2`` at commit 3eb2c28 (the circuit and layout of b38a90a) with the
compare step on its values. It took 906 s for its spec check and ended
SIGNOFF FAIL on one row: im3_slope_high is 3.71 at ff_cold against 3.5, and
signoff/pending holds it. The compare step exited non-zero, because the
transient high-gain IIP3 at ss_hot fell to -0.17 dBm and the model lies
0.57 dB above it, outside 0.5 dB. Every other row is met. The mid-gain
benches (compression_mg and iip3_mg, HG low and MG high) give the table
below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Mid gain (transient)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - P1dB, dBm
     - -1.15
     - -3.57
     - -2.29
     - +0.46
   * - IIP3, dBm (-35 to -25 dBm a tone)
     - -0.16
     - -0.34
     - -1.03
     - -0.20
   * - IM3 slope between levels, least to greatest
     - 3.02 to 3.17
     - 3.00 to 3.10
     - 3.04 to 3.09
     - 2.87 to 3.19

The same run changed the high-gain figures. The transient high-gain P1dB is
now -8.44 to -6.84 dBm against -6.41 to -4.16 dBm in section 2, and the
high-gain IIP3 -0.22 to +2.13 dBm. The low-gain P1dB moved by 0.06 dB or
less. The cause is the mid-gain switch. In high gain it is off with its
gate, source and well at VDD, and its drain follows RFOUT through the
mid-gain bars, so its drain junction sits at zero bias and its channel
starts to conduct as RFOUT swings above VDD. The runs on copies of the
extracted netlist that showed this are in doc/failures.rst section 46.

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
macro).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - M1 gm at the bias, mS
     - 40.0
     - 33.1
     - 36.9
     - 50.8
   * - M1 a3/a1 at the bias, 1/V^2
     - +0.95
     - +0.61
     - +2.18
     - -0.45

M1 sits near the zero crossing of its gm3, and its DC cubic expands at tt,
ss_hot and ss_cold, so it has no compression point there. At ff_cold it
compresses, but so weakly that its intercept lies at 1.7 V of gate-source
amplitude. M1's DC cubic is therefore not used for any figure. The
compression that the transient runs see comes from the rest of the chain,
which a DC sweep of M1 does not hold. The low-gain intercept from the
one-tone fit (iip3_lg_dbm, -1.50 to -0.32 dBm) is 1.4 to 2.4 dB below the
high-gain one with 12 dB less swing at RFOUT, so at these levels the cubic is
set on the input side and not by the output swing.

4. Runs not made
================

The record of section 2 covers the four sign-off corners on the extracted
macro. The crossing corners and the mismatch samples have not been run for
linearity. Low-gain IIP3 and high-gain P1dB have no limit in the
specification. They are printed for the record (model bench and
compression_hg) and judged by no row.
