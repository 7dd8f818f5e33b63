* ============================================================================
* compression.spice   single-tone compression bench, stepped levels
* ============================================================================
* The EMF steps up by step_db every `cycles` carrier cycles, always at a zero
* crossing of the carrier. The first `settle` cycles of each level are left
* out of its measure. The deck that includes this file sets hg_level and
* the levels, which linearity/record.py reads from that deck.

.include ../benches/fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
* EMF peak for P dBm available from 50 ohm is sqrt(0.4) 10^(P/20) V
Bemf     emf 0  v = {sqrt(0.4)*pow(10, start_dbm/20)}
+        * pow(10, min(floor(time*carrier/cycles), levels-1)*step_db/20)
+        * sin(6.283185307*carrier*time)
Rsource  emf src  50
Xboard   src rfin 0  board

Vmode    mode_in 0  {hg_level*vdd}
Vmid     mid_in 0  {mg_level*vdd}
Vwake    wake_in 0  {wu_level*vdd}
Venable  enable_in 0  {vdd}
Xbed     rfin rfout mode_in mid_in wake_in enable_in vdd  testbed

.tran {1/(40*carrier)} {levels*cycles/carrier} 0 {1/(40*carrier)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

run
linearize v(emf) v(xbed.xmixer.gate)
wrdata compression.dat v(emf) v(xbed.xmixer.gate)
.endc
