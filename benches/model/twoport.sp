* cicada-rx model deck: macro S-parameters from RFIN to RFOUT, three gains
* ============================================================================
* twoport.sp   macro S-parameters at the RFIN and RFOUT pins
* ============================================================================
* Port 1 is the RFIN pin with the pad, the model's one reference plane, and
* port 2 is RFOUT with no mixer. The board and the mixer are applied in the
* model, so they are left out here.

.include ../fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
.param hg_level = 1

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

Cpad     rfin 0  {pad_cap}
Vport1   rfin 0  dc 0 portnum 1 z0 50
* ideal DC block, part of the port and not of the macro
Cport2   rfout port2  1u
Vport2   port2 0  dc 0 portnum 2 z0 50

.control
set num_threads=1

* ----------------------------------------------------------------------------
* High gain, mid gain, low gain
* ----------------------------------------------------------------------------
foreach state 1 2 3
  if $state = 1
    set mode = hg
    alterparam hg_level = 1
    alterparam mg_level = 0
  end
  if $state = 2
    set mode = mg
    alterparam hg_level = 0
    alterparam mg_level = 1
  end
  if $state = 3
    set mode = lg
    alterparam mg_level = 0
  end
  reset
  sp lin 991 0.1e9 10e9
  let Rbase = 50
  wrs2p twoport_{$mode}.s2p
  let s21_db = db(S_2_1)
  meas sp s21_{$mode}_db find s21_db at=2.44e9
end
.endc

.end
