* cicada-rx linearity testbench: single-tone compression, low gain
* ============================================================================
* compression_lg.sp   gain against input level, low gain
* ============================================================================

.param hg_level  = 0

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
.param carrier   = 2.44e9
.param start_dbm = -34
.param step_db   = 2
.param levels    = 21
.param cycles    = 18
.param settle    = 6

.include compression.spice

.end
