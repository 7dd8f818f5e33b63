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

The table below comes from ``make crossings`` (``signoff run
crossings/cicada_crossings.toml``) on the extracted core, with the mode driver
from its schematic. The run ended SIGNOFF PASS, and every row holds at every
crossing. Gain falls to 16.51 dB where slow transistors meet the low-value
Q-spoiler, 1.5 dB above the limit.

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
     - 18.48
     - 16.76
     - 16.99
     - 19.07
     - 16.51
     - 20.29
   * - NF, dB (at most 4.5)
     - 2.06
     - 2.00
     - 2.54
     - 2.41
     - 2.86
     - 1.49
   * - S11 high gain, dB (at most -8)
     - -23.70
     - -22.24
     - -21.32
     - -17.92
     - -23.20
     - -23.34
   * - S11 low gain, dB (at most -8)
     - -18.74
     - -18.15
     - -19.38
     - -22.14
     - -18.94
     - -16.89
   * - Gain step, dB (10 to 14)
     - 11.73
     - 11.70
     - 11.67
     - 11.69
     - 11.67
     - 11.81
   * - mu high gain (above 1)
     - 1.19
     - 1.24
     - 1.24
     - 1.15
     - 1.23
     - 1.16
   * - mu low gain (above 1)
     - 1.20
     - 1.25
     - 1.26
     - 1.16
     - 1.24
     - 1.18
   * - Transient gain, dB (at least 15)
     - 18.46
     - 16.75
     - 16.97
     - 19.05
     - 16.50
     - 20.27
   * - Transient step, dB (10 to 14)
     - 11.63
     - 11.60
     - 11.57
     - 11.60
     - 11.57
     - 11.72

The configuration lives in crossings/, outside signoff/, because CI runs
every configuration in signoff/.
