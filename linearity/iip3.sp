* cicada-rx linearity testbench: two-tone IIP3, high gain
* ============================================================================
* iip3.sp   third-order intermodulation at stepped levels, high gain
* ============================================================================

.param hg_level  = 1

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
.param carrier   = 2.44e9
.param window    = 96
.param start_dbm = -35
.param step_db   = 5
.param levels    = 3
.param settle    = 12

.include two_tone.spice

.end
