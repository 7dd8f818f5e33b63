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
   * - ff_cold_1v98_high_rc
     - ff
     - 1.98 V
     - -20 C
     - high
     - fast and cold at high supply, high-value passives

2. Results
==========

The table below comes from ``signoff run -j 3 crossings/cicada_crossings.toml``
(the command of ``make crossings``, on three cores) at commit f0b0198, after
``make netlists layout``. Every bench simulates the whole macro extracted from
build/layout/cicada_macro.gds (capacitance only): the core, the mode driver,
the load with its spoiler bars, pfet switch and 10.75 um trim with its 20 ohm
damping, and the isolation resistor, with the seams between them. Its
extracted netlist is identical to that of the sign-off run of
signoff/cicada.toml at commit 23f0e07. The kit's buffers that drive HG and WU
are taken from the kit's SPICE netlist here, so signoff labels the rows "met
on the schematic". The run took 3 min 3 s (spec check 182 s) and ended
SIGNOFF PASS: every row holds at every crossing.

Gain falls to 17.45 dB at 85 C and 1.62 V with the low-value passives
(ff_hot_1v62_low_rc), 2.45 dB above the limit. The wake-up noise figure is
6.43 dB at ss_hot_low_rc, the worst crossing, against its 7.0 dB row, and the
least wake-up gain is 16.89 dB and the worst wake-up S11 -10.97 dB there.
The least mu is 1.372 in full bias and 1.129 in wake-up, both at
ss_cold_low_rc, and the slowest settling is 213 ns.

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
     - 18.40
     - 17.98
     - 17.45
     - 18.62
     - 17.57
     - 19.41
   * - NF, dB (at most 4.5)
     - 1.86
     - 1.74
     - 2.28
     - 2.19
     - 2.48
     - 1.40
   * - S11 high gain, dB (at most -8)
     - -19.38
     - -17.98
     - -20.02
     - -23.65
     - -18.73
     - -18.46
   * - S11 low gain, dB (at most -8)
     - -14.63
     - -14.30
     - -15.20
     - -17.26
     - -14.98
     - -13.32
   * - Gain step, dB (10 to 14)
     - 11.69
     - 11.70
     - 11.72
     - 11.64
     - 11.66
     - 11.73
   * - mu high gain (above 1)
     - 1.400
     - 1.372
     - 1.412
     - 1.423
     - 1.378
     - 1.426
   * - mu low gain (above 1)
     - 1.421
     - 1.387
     - 1.435
     - 1.445
     - 1.389
     - 1.460
   * - Transient gain, dB (at least 15)
     - 18.39
     - 17.97
     - 17.44
     - 18.60
     - 17.56
     - 19.39
   * - Transient step, dB (10 to 14)
     - 11.59
     - 11.61
     - 11.62
     - 11.55
     - 11.56
     - 11.64
   * - Wake-up gain, dB (at least 15)
     - 19.87
     - 18.15
     - 17.91
     - 18.52
     - 16.89
     - 22.27
   * - Wake-up NF, dB (at most 7.0)
     - 4.26
     - 4.35
     - 5.37
     - 5.32
     - 6.43
     - 2.74
   * - Wake-up S11, dB (at most -8)
     - -12.61
     - -11.75
     - -11.37
     - -12.59
     - -10.97
     - -12.11
   * - Wake-up mu, all states (above 1)
     - 1.162
     - 1.129
     - 1.146
     - 1.198
     - 1.139
     - 1.188
   * - Wake-up settling, ns (at most 1000)
     - 166
     - 127
     - 135
     - 213
     - 133
     - 203
   * - Current at the spoiler edges (at most 1.10)
     - 1.002
     - 1.002
     - 1.004
     - 1.002
     - 1.004
     - 1.001

The previous record was taken on the extracted core alone, with the
11.25 um trim and the mode driver, load and isolation resistor simulated from
source. Against it the high-gain gain rose by 0.30 to 0.36 dB at every
crossing, and the wake-up gain by 0.71 to 0.77 dB at the three low-value
crossings and by 0.10 to 0.47 dB at the others, which lifts the least
wake-up gain from 16.15 to 16.89 dB. The least full-bias mu fell from 1.406
to 1.372 (ss_cold_low_rc), and mu in both gain modes lies 0.03 to 0.04 lower
at every crossing. S11 improved by 0.2 to 0.6 dB in every mode except high
gain at ff_hot_1v62_high_rc (-23.65 against -24.66 dB). The noise figures,
gain steps, wake-up mu, settling times and currents at the spoiler edges
moved by 0.02 dB, 0.01 dB, 0.003, 2 ns and 0.002 or less.

The configuration lives in crossings/, outside signoff/, because CI runs
every configuration in signoff/.
