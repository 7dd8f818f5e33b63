* cicada-rx linearity testbench: two-tone IIP3, mid gain
* ============================================================================
* iip3_mg.sp   third-order intermodulation at stepped levels, MG high, HG low
* ============================================================================

.param hg_level  = 0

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

* after the fixtures, whose mg_level it replaces
.param mg_level  = 1

.end
