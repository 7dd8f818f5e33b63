=====================================
cicada-rx crossings
=====================================

1. Corners
==========

The crossings cross process, supply, temperature and the passives beyond the
four sign-off corners, within the ranges of the specification (1.62 to
1.98 V, -20 to 85 C). Each runs every testbench of the macro on the extracted
macro, with the match of doc/match.rst.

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
   * - ff_hot_1v98
     - ff
     - 1.98 V
     - 85 C
     - low
     - fast and hot at high supply, the most leakage in power-down
   * - ff_cold_1v98_high_rc
     - ff
     - 1.98 V
     - -20 C
     - high
     - fast and cold at high supply, high-value passives

2. Results
==========

The table below comes from ``signoff run -j 5 crossings/cicada_crossings.toml``
(the command of ``make crossings``, on five cores) at commit 207d7f2, after
``make netlists layout``. Every bench simulates the whole macro extracted from
build/layout/cicada_macro.gds (capacitance only): the core with the mirror's
source switch, the mode driver with its EN gates, the load with its spoiler
bars, pfet switch and 11.05 um trim with its 20 ohm damping, and the
isolation leaf with its pass switch and clamp, with the seams between them.
The kit's buffers that drive HG, WU and EN are extracted from the kit's
layout, and IBIAS is driven by a pfet mirror leg. The power-down rows come
from the pd testbench. The run took 2 min 27 s (spec check 146 s) and ended
SIGNOFF PASS: every row holds at every crossing.

Gain falls to 17.44 dB at 85 C and 1.62 V with the low-value passives
(ff_hot_1v62_low_rc), 2.44 dB above the limit. The wake-up noise figure is
6.42 dB at ss_hot_low_rc, the worst crossing, against its 7.0 dB row, and the
least wake-up gain is 17.15 dB and the worst wake-up S11 -11.16 dB there. The
least mu is 1.370 in full bias and 1.134 in wake-up, both at
ss_cold_low_rc, and the slowest wake-up settling is 348 ns there. The off
current is 0.310 uA at the fast hot crossing at 1.98 V, against its 2 uA
limit, and 0.169 uA or less elsewhere, against 1 uA. Most of it is the mode
driver's leakage (doc/datasheet.rst section 4.10).

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Row (limit)
     - tt
     - ss_cold low
     - ff_hot 1.62 low
     - ff_hot 1.62 high
     - ss_hot low
     - ff_hot 1.98 low
     - ff_cold 1.98 high
   * - Gain, dB (at least 15)
     - 18.38
     - 17.97
     - 17.44
     - 18.56
     - 17.56
     - 17.66
     - 19.37
   * - NF, dB (at most 4.5)
     - 1.87
     - 1.75
     - 2.29
     - 2.20
     - 2.49
     - 2.12
     - 1.41
   * - S11 high gain, dB (at most -8)
     - -20.30
     - -18.79
     - -20.88
     - -22.47
     - -19.53
     - -18.94
     - -19.23
   * - S11 low gain, dB (at most -8)
     - -15.15
     - -14.82
     - -15.72
     - -17.89
     - -15.50
     - -14.20
     - -13.77
   * - Gain step, dB (10 to 14)
     - 11.67
     - 11.68
     - 11.70
     - 11.62
     - 11.65
     - 11.74
     - 11.71
   * - mu high gain (above 1)
     - 1.401
     - 1.370
     - 1.410
     - 1.428
     - 1.377
     - 1.433
     - 1.430
   * - mu low gain (above 1)
     - 1.421
     - 1.385
     - 1.432
     - 1.450
     - 1.388
     - 1.463
     - 1.463
   * - Transient gain, dB (at least 15)
     - 18.37
     - 17.96
     - 17.42
     - 18.55
     - 17.55
     - 17.65
     - 19.35
   * - Transient step, dB (10 to 14)
     - 11.57
     - 11.60
     - 11.60
     - 11.52
     - 11.55
     - 11.63
     - 11.61
   * - Wake-up gain, dB (at least 15)
     - 19.99
     - 18.41
     - 18.16
     - 18.36
     - 17.15
     - 20.09
     - 22.16
   * - Wake-up NF, dB (at most 7.0)
     - 4.27
     - 4.36
     - 5.37
     - 5.33
     - 6.42
     - 4.38
     - 2.75
   * - Wake-up S11, dB (at most -8)
     - -12.55
     - -11.90
     - -11.50
     - -12.39
     - -11.16
     - -11.42
     - -12.18
   * - Wake-up mu, all states (above 1)
     - 1.168
     - 1.134
     - 1.152
     - 1.206
     - 1.145
     - 1.153
     - 1.195
   * - Wake-up settling, ns (at most 1000)
     - 178
     - 348
     - 149
     - 229
     - 187
     - 142
     - 211
   * - Current at the spoiler edges (at most 1.10)
     - 1.003
     - 1.009
     - 1.006
     - 1.004
     - 1.011
     - 1.004
     - 1.001
   * - Off current, uA (at most 1, 2 at ff_hot 1.98)
     - 0.020
     - 0.016
     - 0.168
     - 0.169
     - 0.027
     - 0.310
     - 0.017
   * - Turn-on, ns (at most 1000)
     - 234
     - 421
     - 198
     - 299
     - 244
     - 182
     - 280
   * - Turn-off, ns (at most 1000)
     - 7.4
     - 9.5
     - 8.4
     - 9.7
     - 12.8
     - 6.5
     - 4.9
   * - IBIAS pin, V (at most 1.0)
     - 0.787
     - 0.844
     - 0.736
     - 0.736
     - 0.798
     - 0.736
     - 0.772

The previous record (commit f0b0198) was taken before the EN pin, with an
ideal reference and the 10.75 um trim. Against it the high-gain gain moved by
0.06 dB or less at every crossing. The wake-up gain rose by 0.12 to 0.26 dB
at four crossings and fell by 0.16 dB at ff_hot_1v62_high_rc and by 0.11 dB
at ff_cold_1v98_high_rc. The least full-bias mu fell from 1.372 to 1.370,
and the wake-up mu rose by 0.008 or less. The wake-up settling at ss_cold_low_rc rose from 127 to 348 ns,
because M1's gate now charges through the pass switch as well as the
isolation resistor, which conducts weakly at the slow cold end.

The configuration lives in crossings/, outside signoff/, because CI runs
every configuration in signoff/.
