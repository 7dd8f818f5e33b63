=====================================
cicada-rx crossings
=====================================

1. Corners
==========

The crossings cross process, supply, temperature and the passives beyond the
four sign-off corners, within the ranges of the specification (1.62 to
1.98 V, -20 to 85 C). Each runs every testbench of the macro on the extracted
core, with the match of doc/match.rst.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 12 14 26

   * - Corner
     - Process
     - VDD
     - Temperature
     - R and C
     - Case
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - -20 C
     - low
     - slow and cold, low-value passives
   * - ff_hot_1v62_low_rc
     - ff
     - 1.62 V
     - 85 C
     - low
     - fast and hot at low supply
   * - ff_hot_1v62_high_rc
     - ff
     - 1.62 V
     - 85 C
     - high
     - fast and hot at low supply, high-value passives
   * - ss_hot_low_rc
     - ss
     - 1.62 V
     - 85 C
     - low
     - slow and hot, low-value passives
   * - ff_cold_1v98_high_rc
     - ff
     - 1.98 V
     - -20 C
     - high
     - fast and cold at high supply, high-value passives

2. Results
==========

The table below comes from ``signoff run -j 5 crossings/cicada_crossings.toml``
(the command of ``make crossings``, on five cores) on the extracted core with
M1 and the cascode in one stacked row, the tank trim of 11.25 um with its
20 ohm damping resistor, and the mode driver from its schematic. The run took
1 min 13 s and ended SIGNOFF PASS: every row holds at every crossing. Gain
falls to 17.09 dB at 85 C and 1.62 V with the low-value Q-spoiler
(ff_hot_1v62_low_rc), 2.1 dB above the limit. The wake-up noise figure is
6.41 dB at ss_hot_low_rc, the worst crossing, against its 7.0 dB row, and the
least wake-up gain is 16.15 dB there. The least mu is 1.406 in full bias and
1.127 in wake-up.

.. list-table::
   :header-rows: 1
   :widths: 22 11 12 12 12 12 12

   * - Row (limit)
     - tt
     - ss_cold low
     - ff_hot 1.62 low
     - ff_hot 1.62 high
     - ss_hot low
     - ff_cold 1.98 high
   * - Gain, dB (at least 15)
     - 18.07
     - 17.63
     - 17.09
     - 18.32
     - 17.22
     - 19.09
   * - NF, dB (at most 4.5)
     - 1.88
     - 1.76
     - 2.30
     - 2.20
     - 2.50
     - 1.41
   * - S11 high gain, dB (at most -8)
     - -18.80
     - -17.52
     - -19.47
     - -24.66
     - -18.27
     - -17.87
   * - S11 low gain, dB (at most -8)
     - -14.42
     - -14.11
     - -15.01
     - -17.00
     - -14.79
     - -13.13
   * - Gain step, dB (10 to 14)
     - 11.69
     - 11.70
     - 11.72
     - 11.65
     - 11.67
     - 11.73
   * - mu high gain (above 1)
     - 1.435
     - 1.406
     - 1.449
     - 1.460
     - 1.412
     - 1.462
   * - mu low gain (above 1)
     - 1.457
     - 1.422
     - 1.474
     - 1.484
     - 1.424
     - 1.498
   * - Transient gain, dB (at least 15)
     - 18.06
     - 17.62
     - 17.08
     - 18.31
     - 17.21
     - 19.07
   * - Transient step, dB (10 to 14)
     - 11.59
     - 11.61
     - 11.62
     - 11.55
     - 11.57
     - 11.63
   * - Wake-up gain, dB (at least 15)
     - 19.40
     - 17.38
     - 17.20
     - 18.42
     - 16.15
     - 22.12
   * - Wake-up NF, dB (at most 7.0)
     - 4.25
     - 4.34
     - 5.35
     - 5.31
     - 6.41
     - 2.73
   * - Wake-up S11, dB (at most -8)
     - -12.15
     - -11.44
     - -11.03
     - -12.30
     - -10.67
     - -11.60
   * - Wake-up mu, all states (above 1)
     - 1.161
     - 1.127
     - 1.144
     - 1.198
     - 1.136
     - 1.189
   * - Wake-up settling, ns (at most 1000)
     - 165
     - 125
     - 135
     - 213
     - 132
     - 203
   * - Current at the spoiler edges (at most 1.10)
     - 1.003
     - 1.003
     - 1.005
     - 1.004
     - 1.006
     - 1.002

The configuration lives in crossings/, outside signoff/, because CI runs
every configuration in signoff/.
