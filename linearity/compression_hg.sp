* cicada-rx linearity testbench: single-tone compression, high gain
* ============================================================================
* compression_hg.sp   gain against input level, high gain
* ============================================================================

.param hg_level  = 1

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
.param carrier   = 2.44e9
.param start_dbm = -40
.param step_db   = 2
.param levels    = 21
.param cycles    = 18
.param settle    = 6

.include compression.spice

.end
