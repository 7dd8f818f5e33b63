* cicada-rx linearity testbench: two-tone IIP3, wake-up
* ============================================================================
* iip3_wu.sp   third-order intermodulation at stepped levels, WU and HG high
* ============================================================================
* The gain expands from about -30 dBm in wake-up, so the tones stay 10 dB
* lower than in high gain.

.param hg_level  = 1

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
.param carrier   = 2.44e9
.param window    = 96
.param start_dbm = -45
.param step_db   = 5
.param levels    = 3
.param settle    = 12

.include two_tone.spice

* after the fixtures, whose wu_level it replaces
.param wu_level  = 1

.end
