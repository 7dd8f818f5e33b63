* cicada-rx linearity testbench: single-tone compression, mid gain
* ============================================================================
* compression_mg.sp   gain against input level, MG high and HG low
* ============================================================================

.param hg_level  = 0

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
.param carrier   = 2.44e9
.param start_dbm = -36
.param step_db   = 2
.param levels    = 21
.param cycles    = 18
.param settle    = 6

.include compression.spice

* after the fixtures, whose mg_level it replaces
.param mg_level  = 1

.end
