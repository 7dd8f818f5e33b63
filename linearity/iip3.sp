* cicada-rx linearity testbench: two-tone IIP3, high gain
* ============================================================================
* iip3.sp   third-order intermodulation at stepped levels, high gain
* ============================================================================
* The tones sit at (window - 1) and (window + 1) times carrier/window, so one
* measure of `window` carrier cycles holds whole cycles of both tones and of
* both third-order products. Each level lasts settle + window cycles and
* starts where the carrier, and with it the sum of the tones, crosses zero.

.include ../benches/fixtures.spice

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* start_dbm is the power available from 50 ohm in each tone
.param carrier   = 2.44e9
.param window    = 96
.param start_dbm = -35
.param step_db   = 5
.param levels    = 3
.param settle    = 12

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
Bemf     emf 0  v = {sqrt(0.4)*pow(10, start_dbm/20)}
+        * pow(10, min(floor(time*carrier/(settle + window)), levels-1)*step_db/20)
+        * (sin(6.283185307*carrier*(1 - 1/window)*time) + sin(6.283185307*carrier*(1 + 1/window)*time))
Rsource  emf src  50
Xboard   src rfin 0  board

Vmode    mode_in 0  {vdd}
Vwake    wake_in 0  {wu_level*vdd}
Xbed     rfin rfout mode_in wake_in vdd  testbed

.tran {1/(40*carrier)} {levels*(settle + window)/carrier} 0 {1/(40*carrier)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

run
linearize v(emf) v(xbed.xmixer.gate)
wrdata iip3.dat v(emf) v(xbed.xmixer.gate)
.endc

.end
