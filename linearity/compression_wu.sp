* cicada-rx linearity testbench: single-tone compression, wake-up
* ============================================================================
* compression_wu.sp   gain against input level, WU and HG high
* ============================================================================
* The gain expands by a few dB before it compresses in wake-up, so the levels
* run on to +6 dBm.

.param hg_level  = 1

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
.param carrier   = 2.44e9
.param start_dbm = -36
.param step_db   = 2
.param levels    = 22
.param cycles    = 18
.param settle    = 6

.include compression.spice

* after the fixtures, whose wu_level it replaces
.param wu_level  = 1

.end
