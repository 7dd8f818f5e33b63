* cicada-rx model deck: cubic term from stepped one-tone levels, both modes
* ============================================================================
* cubic.sp   one-tone gain at stepped levels, and M1's DC sweep in place
* ============================================================================
* The EMF steps up by step_db every `cycles` carrier cycles, at a zero
* crossing of the carrier, and the first `settle` cycles of each level are
* left out of its measure.

.include ../fixtures.spice

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* High gain stays below 0.2 dB of compression, where its gain follows a
* cubic, for the intercept. Low gain runs on past its 1 dB point, because its
* gain flattens between the small-signal region and compression.
.param carrier      = 2.44e9
.param cycles       = 18
.param settle       = 6
.param hg_start_dbm = -32
.param hg_step_db   = 4
.param hg_levels    = 4
.param lg_start_dbm = -24
.param lg_step_db   = 2
.param lg_levels    = 16

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
.param hg_level  = 1
.param start_dbm = {hg_level > 0.5 ? hg_start_dbm : lg_start_dbm}
.param step_db   = {hg_level > 0.5 ? hg_step_db : lg_step_db}
.param levels    = {hg_level > 0.5 ? hg_levels : lg_levels}

* EMF peak for P dBm available from 50 ohm is sqrt(0.4) 10^(P/20) V
Bemf     emf 0  v = {sqrt(0.4)*pow(10, start_dbm/20)}
+        * pow(10, min(floor(time*carrier/cycles), levels-1)*step_db/20)
+        * sin(6.283185307*carrier*time)
Rsource  emf src  50
Xboard   src rfin 0  board

* The testbed's parts, with the reference current at the top level for the
* DC sweep
Vsupply  supply 0  {vdd}
Xfeed    supply vdd  supply_feed
Iref     diode 0  {iref}
Xref     vdd diode ibias  reference_mirror
Vmode    mode_in 0  {hg_level*vdd}
Vmid     mid_in 0  {mg_level*vdd}
Vwake    wake_in 0  {wu_level*vdd}
Venable  enable_in 0  {vdd}
Xmode    mode_in hg vdd 0  mode_drive
Xmid     mid_in mg vdd 0  mode_drive
Xwake    wake_in wu vdd 0  mode_drive
Xenable  enable_in en vdd 0  mode_drive
Xdut     rfin rfout hg mg wu en ibias vdd 0  cicada_lna
Vmixer   mvdd 0  1.8
Xmixer   rfout mvdd 0  mixer_load

.tran {1/(40*carrier)} {levels*cycles/carrier} 0 {1/(40*carrier)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* ----------------------------------------------------------------------------
* M1 in place, high gain
* ----------------------------------------------------------------------------
* The reference current moves M1's gate through the isolation resistor. The
* sweep holds 100 uA, the bias, as a point.
dc Iref 50u 200u 1u
let vgs = v(xdut.xmacro.gate) - v(xdut.src)
let drain = i(l.xdut.xsource.lcoil)
wrdata cubic_m1.dat vgs drain

* ----------------------------------------------------------------------------
* One tone, high gain, then low gain
* ----------------------------------------------------------------------------
foreach level 1 0
  set mode = hg
  if $level = 0
    set mode = lg
  end
  alterparam hg_level = $level
  reset
  run
  linearize v(emf) v(xmixer.gate)
  wrdata cubic_{$mode}.dat v(emf) v(xmixer.gate)
end
.endc

.end
