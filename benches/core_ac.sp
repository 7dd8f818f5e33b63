* cicada-rx core_ac testbench: high-gain gain with the drawn core
* ============================================================================
* core_ac.sp   high-gain gain at 2.44 GHz
* ============================================================================

.include fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
Vemf     emf 0  dc 0 ac 1
Rsource  emf src  50
Xboard   src rfin 0  board

Vmode    mode_in 0  {vdd}
Vmid     mid_in 0  {mg_level*vdd}
Vwake    wake_in 0  {wu_level*vdd}
Venable  enable_in 0  {vdd}
Xbed     rfin rfout mode_in mid_in wake_in enable_in vdd  testbed

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let gain_hg_db = db(2*v(xbed.xmixer.gate)/v(emf))
echo "gain_hg_db = $&gain_hg_db"
.endc

.end
