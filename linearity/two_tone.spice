* ============================================================================
* two_tone.spice   two-tone intermodulation bench, stepped levels
* ============================================================================
* The tones sit at (window - 1) and (window + 1) times carrier/window, so one
* measure of `window` carrier cycles holds whole cycles of both tones and of
* both third-order products. Each level lasts settle + window cycles and
* starts where the carrier, and with it the sum of the tones, crosses zero.
* The deck that includes this file sets the levels, with start_dbm the power
* available from 50 ohm in each tone.

.include ../benches/fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
Bemf     emf 0  v = {sqrt(0.4)*pow(10, start_dbm/20)}
+        * pow(10, min(floor(time*carrier/(settle + window)), levels-1)*step_db/20)
+        * (sin(6.283185307*carrier*(1 - 1/window)*time) + sin(6.283185307*carrier*(1 + 1/window)*time))
Rsource  emf src  50
Xboard   src rfin 0  board

Vmode    mode_in 0  {hg_level*vdd}
Vmid     mid_in 0  {mg_level*vdd}
Vwake    wake_in 0  {wu_level*vdd}
Venable  enable_in 0  {vdd}
Xbed     rfin rfout mode_in mid_in wake_in enable_in vdd  testbed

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
