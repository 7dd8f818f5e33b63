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

The table below comes from ``signoff run -j 2 crossings/cicada_crossings.toml
--out /tmp/cross2`` (the configuration of ``make crossings``, on two cores
beside other runs) at commit b38a90a, after ``make netlists layout``. Every
bench simulates the whole macro extracted from build/layout/cicada_macro.gds
(capacitance only): the core with the mirror's source switch, the mode driver
with its MG and EN gates, the load with its spoiler bars, mid-gain bars, two
pfet switches and 9.4 um trim with its 20 ohm damping, and the isolation
leaf with its pass switch and clamp, with the seams between them. The kit's
buffers that drive HG, MG, WU and EN are extracted from the kit's layout,
and IBIAS is driven by a pfet mirror leg. The power-down rows come from the
pd testbench. The spec check took 763 s, and the run ended SIGNOFF PASS:
every row holds at every crossing.

Gain falls to 17.46 dB at 85 C and 1.62 V with the low-value passives
(ff_hot_1v62_low_rc), 2.46 dB above the limit. The mid-gain NF is 2.89 dB at
ss_hot_low_rc, the worst crossing, against its 4.5 dB row. The wake-up noise
figure is 6.43 dB there against its 7.0 dB row, and the least wake-up gain is
17.46 dB and the worst wake-up S11 -11.37 dB there. The least mu is 1.347 in
full bias and 1.120 in wake-up, where wake-up low gain now counts, both at
ss_cold_low_rc, and the slowest wake-up settling is 348 ns there. The off
current is 0.312 uA at the fast hot crossing at 1.98 V, against its 2 uA
limit, and 0.174 uA or less elsewhere, against 1 uA. Most of it is the mode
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
     - 18.42
     - 17.98
     - 17.46
     - 18.66
     - 17.58
     - 17.68
     - 19.45
   * - NF, dB (at most 4.5)
     - 1.87
     - 1.75
     - 2.29
     - 2.19
     - 2.49
     - 2.12
     - 1.40
   * - NF mid gain, dB (at most 4.5)
     - 2.19
     - 2.06
     - 2.69
     - 2.54
     - 2.89
     - 2.50
     - 1.63
   * - S11 high gain, dB (at most -8)
     - -20.44
     - -18.89
     - -21.02
     - -22.15
     - -19.65
     - -19.05
     - -19.47
   * - S11 low gain, dB (at most -8)
     - -15.21
     - -14.88
     - -15.78
     - -17.97
     - -15.57
     - -14.26
     - -13.84
   * - Gain step, dB (10 to 14)
     - 11.67
     - 11.67
     - 11.70
     - 11.64
     - 11.64
     - 11.73
     - 11.72
   * - mu high gain (above 1)
     - 1.364
     - 1.347
     - 1.380
     - 1.371
     - 1.349
     - 1.402
     - 1.379
   * - mu low gain (above 1)
     - 1.383
     - 1.360
     - 1.401
     - 1.392
     - 1.359
     - 1.430
     - 1.409
   * - Transient gain, dB (at least 15)
     - 18.41
     - 17.97
     - 17.44
     - 18.64
     - 17.57
     - 17.67
     - 19.44
   * - Transient step, dB (10 to 14)
     - 11.57
     - 11.59
     - 11.60
     - 11.55
     - 11.54
     - 11.62
     - 11.63
   * - Wake-up gain, dB (at least 15)
     - 20.17
     - 18.68
     - 18.44
     - 18.59
     - 17.46
     - 20.36
     - 22.48
   * - Wake-up NF, dB (at most 7.0)
     - 4.26
     - 4.36
     - 5.37
     - 5.31
     - 6.43
     - 4.38
     - 2.73
   * - Wake-up S11, dB (at most -8)
     - -12.58
     - -12.06
     - -11.78
     - -12.43
     - -11.37
     - -11.81
     - -11.85
   * - Wake-up mu, all states (above 1)
     - 1.142
     - 1.120
     - 1.140
     - 1.178
     - 1.132
     - 1.142
     - 1.161
   * - Wake-up settling, ns (at most 1000)
     - 178
     - 348
     - 149
     - 229
     - 187
     - 143
     - 210
   * - Current at the spoiler edges (at most 1.10)
     - 1.0032
     - 1.0088
     - 1.0061
     - 1.0038
     - 1.0107
     - 1.0036
     - 1.0013
   * - Off current, uA (at most 1, 2 at ff_hot 1.98)
     - 0.023
     - 0.017
     - 0.170
     - 0.174
     - 0.028
     - 0.312
     - 0.023
   * - Turn-on, ns (at most 1000)
     - 234
     - 422
     - 198
     - 300
     - 245
     - 183
     - 280
   * - Turn-off, ns (at most 1000)
     - 8.3
     - 11.0
     - 9.7
     - 10.8
     - 14.5
     - 7.2
     - 5.4
   * - IBIAS pin, V (at most 1.0)
     - 0.787
     - 0.844
     - 0.736
     - 0.736
     - 0.798
     - 0.736
     - 0.772

The previous record (commit 207d7f2) was taken before the MG pin, with the
11.05 um trim and the floorplan before compaction. Against it the high-gain
gain moved by 0.10 dB or less and the NF by 0.01 dB or less at every
crossing, the least full-bias mu fell from 1.370 to 1.347 and the wake-up mu
from 1.134 to 1.120, partly because wake-up low gain now counts.

The configuration lives in crossings/, outside signoff/, because CI runs
every configuration in signoff/.
